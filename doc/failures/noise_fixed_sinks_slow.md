# Input noise over its limit at the slow corner after the tail current rose

## Seen

`signoff sim signoff/ustov.toml noise --corner ss_1v62_0c` read `input_noise_uvrms = 31.2138` at code 8 against 30, once each tail ran five units and a fixed sink took the fifth off again. The groups at code 8 were tails 16.1, sinks 9.8, DAC cells 14.3 and reference units 20.3 µVrms.

## Cause

The kit's BSIM4 flicker model in moderate inversion gives a drain noise current that grows with the current and falls with the square of the length, and hardly with the width. The fifth tail unit raised the tail noise with the current, and the sinks (w=8 l=16 over 55 kΩ) added their own. Widening the DAC unit sink from w=1.5 to w=3 in a trial cut the DAC and reference groups by only 6%, so the DAC unit was left as it is.

## Fix

The tail units are w=100 l=20 (W/L kept at 5, so vbp and the buffer's current source are unchanged), which cuts the tail group to 11.8 µVrms at ss_1v62_0c. The sinks are w=72 l=20 over 76 kΩ, whose degeneration cuts their group to 3.7 µVrms. The bench now reads 25.05 µVrms at tt, 28.65 µVrms at ss_1v62_0c and 21.35 µVrms at ff_1v98_85c, each at code 8.
