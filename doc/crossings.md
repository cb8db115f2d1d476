# Crossings

The three corners of the sign-off (tt, ss_1v62_0c and ff_1v98_85c) pair slow process with low supply and cold, and fast process with high supply and hot. The crossings below take the other ends of the specification's ranges: slow and hot, fast and hot at low supply, fast and cold, and the passives against the transistors. Each block's shortest bench ran once at each of them.

```
make -k -j 3 crossings
```

runs them through mk/crossings.toml, which adds the five corners to the channel's own, and writes build/crossings/CORNER/BENCH.log. The drawn core is extracted in the span bench, as in CI. A bench that misses a row exits non-zero, so the target reports the misses and `-k` lets the rest run.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_85c | ss | 1.62 V | 85 °C | high |
| ff_1v62_85c | ff | 1.62 V | 85 °C | low |
| ff_1v98_0c | ff | 1.98 V | 0 °C | low |
| ss_1v62_0c_rclow | ss | 1.62 V | 0 °C | low |
| ff_1v98_85c_rchigh | ff | 1.98 V | 85 °C | high |

## Results

Every figure comes from the run of `make -k -j 3 crossings` on 2026-12-25 between 06:08 and 06:32 UTC, with the earlier input pair (w=256 l=8).

| Figure | Limit | ss_1v62_85c | ff_1v62_85c | ff_1v98_0c | ss_1v62_0c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|---|
| gm_op headroom_min_v (V) | ≥ 0 | 0.0573 | **−0.0105** | 0.0463 | 0.0453 | 0.0573 |
| gm_transfer gm_hd3_dbc (dBc) | ≤ −80 | −89.46 | **−77.67** | −83.67 | −91.93 | −84.51 |
| noise input_noise_uvrms (µVrms) | ≤ 30 | 27.95 | 21.60 | 21.76 | 21.67 | 28.16 |
| bias_start bias_start_us (µs) | ≤ 20 | 9.51 | 9.49 | 9.72 | 9.72 | 9.44 |
| vco_noise vco_noise_uvrms (µVrms) | ≤ 35 | 25.10 | 18.74 | 20.54 | 20.77 | 24.19 |

Two rows missed at the fast, hot and low-supply crossing, both in the transconductor. The input device on the 0.1 V pin left saturation by 10.5 mV, and the fast corner's compressive cubic grew to −77.67 dBc (failure notes "Input pair leaves saturation at the fast corner" and "Transconductor cubic too large at the fast corner"). Both cases are rows of signoff/ustov_crossings.toml, a configuration of its own with only gm_op and gm_transfer at tt and three of the crossings, which CI runs whole.

Every other block held at every crossing, and the span, run again on the present pair, is in its own section below. The whole-channel benches were not run at the crossings.

## After the pair change

The input pair was then narrowed to W/L 16 (w=256 l=16), which closes the headroom at every crossing (Front end, section Attempts). Only the two transconductor rows were run again, with `signoff sim signoff/ustov_crossings.toml BENCH --corner CORNER`.

| Figure | Limit | tt | ss_1v62_85c | ff_1v62_85c | ff_1v98_0c |
|---|---|---|---|---|---|
| gm_op headroom_min_v (V) | ≥ 0 | 0.0532 | 0.0573 | 0.0021 | 0.0463 |
| gm_transfer gm_hd3_dbc (dBc) | ≤ −80 | −86.13 | −93.18 | **−78.07** | −83.34 |

gm_hd3 still misses at ff_1v62_85c, and it stands in signoff/pending with this figure. Its attempts, and the analysis of why the transconductor alone cannot close it, are in "Transconductor cubic too large at the fast corner". The other rows of the first table but span, and the two crossings of the passives against the transistors, were not run again on the new pair.

## Span

The span bench was run at the five crossings on the present pair with `signoff sim mk/crossings.toml span --corner CORNER`, on 2026-12-26 at 05:15 UTC. Each copy takes 1 µA into its iref pin (0.9971 to 1.0007 µA), and each ring output and quadrature node carries the channel's 3 fF of wire.

| Figure | Limit | ss_1v62_85c | ff_1v62_85c | ff_1v98_0c | ss_1v62_0c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|---|
| span vco_span_mhz (MHz), drawn core | ≥ 2 | 4.853 | 6.178 | 4.771 | 4.659 | 4.423 |
| K against the design point of 5 MHz | | −2.9% | +23.6% | −4.6% | −6.8% | −11.5% |

The highest K of the crossings, +23.6% at ff_1v62_85c, lies well inside the +50% to which the loop model shows the loop converting and recovering. The lowest span of all corners stays at ss_1v62_0c, 3.606 MHz or K −27.9% (Ring VCO notes, section Results).
