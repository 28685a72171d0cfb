* sequencer_load: a VCCD source that feeds a known current
*
* The load draws 40 uA for the first 300 ns, as the sequencer's inrush from
* its initial state, and 8 uA after. The source name and window are those of
* the sequencer current deck.

vccd   vccd   0      1.8
iload  vccd   0      pwl(0 40u 299n 40u 300n 8u 1.3u 8u)
