* ----------------------------------------------------------------------------
* macro_pins.inc: whole macro with its pins driven through 1 kOhm
* ----------------------------------------------------------------------------
* The deck gives the sources vdda, vccd, en_s, en09_s, clk_s and trim0_s to
* trim3_s.

ren    en_s    en     1k
ren09  en09_s  en09   1k
rclk   clk_s   clk    1k
rtrim0 trim0_s trim0  1k
rtrim1 trim1_s trim1  1k
rtrim2 trim2_s trim2  1k
rtrim3 trim3_s trim3  1k
cready   ready   0    50f
cready09 ready09 0    50f
cload    vref    0    20p
cload09  vref09  0    20p

xdut   vdda 0 vccd 0 en en09 clk trim0 trim1 trim2 trim3 vref vref09 ready ready09 sitreftrim
