# gm_hd3 at ff_1v62_85c, attempt 1

The transconductor as it first landed: input pair pfet_01v8_lvt w=256 l=8 (W/L 32) with its wells on vdda, 5.5 tail units a side and the fixed sinks of w=72 l=20 over 76 kΩ.

| Run | gm_hd3 at ff_1v62_85c | Other figures |
|---|---|---|
| `make crossings`, gm_transfer at ff_1v62_85c, 2026-12-25 05:54 UTC | −77.67 dBc | gm_headroom −0.0105 V at the same crossing |

Missed by 2.33 dB. A copy of the bench that records each device splits c3/c1 (−0.00209) into −0.00196 from the pair, −0.00011 from the fixed sinks and −0.00003 from the DAC cells. The pair's share comes from the low-pin input device, which keeps 0.249 V of Vsd against a Vdsat of 0.122 V at −90% FS. The design failure note "Transconductor cubic too large at the fast corner" holds the whole analysis.
