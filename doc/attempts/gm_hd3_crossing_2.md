# gm_hd3 at ff_1v62_85c, attempt 2

The input pair at w=256 l=16 (W/L 16), which keeps the gate area of attempt 1 and raises Vsg to give the low-pin device more Vsd. A scratch sweep of the pair's W/L from 8 to 24 at l=8 and l=16 came first and moved the figure by less than 0.2 dB (design failure note "Transconductor cubic too large at the fast corner", section Attempts at the crossing).

| Run | gm_hd3 | Other figures |
|---|---|---|
| `signoff sim signoff/ustov_crossings.toml gm_transfer --corner ff_1v62_85c`, and the CI runs of 2026-12-25 10:01, 10:51 and 12:15 UTC | −78.07 dBc at ff_1v62_85c, −83.34 at ff_1v98_0c, −93.18 at ss_1v62_85c | gm_headroom 0.0021 V at ff_1v62_85c; gm_hd3 −86.13, −82.23 and −80.67 dBc at tt, ss_1v62_0c and ff_1v98_85c |

Kept, because it closes gm_headroom at the crossing, but it leaves gm_hd3 missed by 1.93 dB there. The narrower W/L raises the source by about as much as it raises Vdsat, so the low-pin device gains little margin.
