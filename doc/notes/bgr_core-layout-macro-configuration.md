# bgr_core layout: layout key of the macro configuration

## 1. Cause

The layout of the core was first given to the macro configuration as library.layout = "build/layout/{cell}.gds". That key applies to every cell listed in the library, and only the core has a layout. The startup bench at tt gave no value at either temperature, because the layout of bgr_amp (build/layout/bgr_amp.gds) does not exist. The key accepts a single string, so a list of patterns cannot be used either.

## 2. Fix

The core gets the key in a [[cell]] entry of its own (name = "bgr_core"), and the other cells keep their schematics. The deck of every bench then includes the core as extracted by Magic.

## 3. Run that showed it

`signoff sim signoff/sitreftrim.toml startup --corner tt --samples 0 -j 1`, which reported both rows (startup, startup_off) as not measured.
