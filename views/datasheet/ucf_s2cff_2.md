# ucf_s2cff_2

**Function:** Q <= D on rising CLK (drive 2)

**Size:** 12.00 x 3.78 um = 45.36 um^2 (25 sites)

## Pins

| pin | direction | description |
|---|---|---|
| D | input | data |
| CLK | input | clock, rising edge |
| Q | output | output, drive 2 |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

Not characterized yet: no ucfg_typ_1p20V_25C.lib, ucfg_slow_1p08V_125C.lib, ucfg_fast_1p32V_m40C.lib in views/lib (`make lib`).

## Against the kit neighbour sg13g2_dfrbp_2

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 45.36 | 54.43 | 0.83 |

The PDF (`ucfg datasheet ucf_s2cff_2`, build/ucf_s2cff_2/ucf_s2cff_2_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
