# Transconductor operating point

Each side of ustov_gm is a stack from vdda to vssa. Five and a half standard-Vt PMOS tail units (pfet_01v8, w=100 l=20, about 1.23 µA each at tt) feed the source node. The pfet_01v8_lvt input device (w=256 l=16), in a well tied to vdda, drains into the control node of the opposite side, where the VCO's control device sets the voltage. Below the control node sit the DAC cells and a fixed, resistor-degenerated sink that takes the extra one and a half tail units off again. The source follows its pin by the pair's Vsg, so a high pin squeezes the tail and a low pin squeezes the pair against the control node. Every device in the stack must keep its Vds beyond its Vdsat with the pins anywhere from 0.1 V to 0.7 V (150% of full scale) at every corner.

## Bench

benches/gm_op.sp solves the operating point of one front end (bias mirror, gm, DAC, both VCO control loads and the four buffers on the bias lines) in five cases. Both pins are driven through 10 kΩ, and iref comes from its own supply through a PMOS mirror.

| Case | vinp (V) | vinn (V) | DAC cells on ctlp |
|---|---|---|---|
| mid | 0.4 | 0.4 | 4 |
| low_mid | 0.1 | 0.7 | 4 |
| high_mid | 0.7 | 0.1 | 4 |
| low_end | 0.1 | 0.7 | 0 |
| high_end | 0.7 | 0.1 | 8 |

The end cases hold the DAC at the code that the closed loop reaches under that overdrive. For each case the bench prints the source and control voltages, the tail, pair, sink and DAC unit currents, and Vsd, Vdsat and their difference (the margin) for a tail unit, the input device and the fixed sink of each side. It also prints the worst margin of the DAC cascode and unit sink, reading cell 0 and cell 7, which are steered to opposite sides whenever both sides hold cells, and of the reference units. `headroom_min_v` is the smallest margin of all cases and devices, and `headroom_closes` is 1 when it is positive. The sign-off holds `headroom_min_v` to the project's gm_headroom row (at least 0 V). To run one corner:

```
signoff sim signoff/ustov.toml gm_op --corner ss_1v62_0c
```

## Results

Run with the command above at each corner on 2026-12-25 between 09:20 and 09:30 UTC, on the schematic netlists of the blocks, with the pair at w=256 l=16. Each row gives the worst case of that device over the five cases, and the side named is the one whose pin is at 0.7 V for the tail and at 0.1 V for the pair and the sink.

| Figure | ss_1v62_0c | ff_1v98_85c | tt |
|---|---|---|---|
| tail current at mid-scale (µA) | 6.51 | 6.80 | 6.64 |
| fixed sink current at mid-scale (µA) | 1.78 | 1.84 | 1.81 |
| source at mid-scale (V) | 1.204 | 1.016 | 1.134 |
| source with its pin at 0.7 V (V) | 1.435 | 1.247 | 1.366 |
| control node, lowest and highest (V) | 0.421, 0.603 | 0.328, 0.568 | 0.382, 0.584 |
| tail Vsd and Vdsat (V) | 0.185, 0.082 | 0.733, 0.098 | 0.434, 0.087 |
| tail margin (V) | 0.103 | 0.635 | 0.347 |
| pair Vsd and Vdsat (V) | 0.363, 0.116 | 0.211, 0.162 | 0.310, 0.131 |
| pair margin (V) | 0.247 | 0.049 | 0.179 |
| fixed sink margin (V) | 0.203 | 0.113 | 0.170 |
| DAC cascode margin (V) | 0.161 | 0.045 | 0.119 |
| DAC unit sink margin (V) | 0.064 | 0.038 | 0.053 |
| reference sink margin (V) | 0.066 | 0.043 | 0.056 |
| headroom_min_v (V) | 0.0638 | 0.0384 | 0.0532 |

The chain closes at every corner, and the DAC unit sink has the smallest margin at each of them. At ff_1v98_85c the input device of the low-pin side follows 11 mV behind it.

## Headroom for linearity

Saturation at 150% of full scale is not enough on its own, because a tail that is close to its Vdsat loses output resistance and bends the transfer well inside full scale. Over ±90% FS the pins stay between 0.22 V and 0.58 V, so the slow corner's tail keeps some 0.12 V more than the 0.103 V margin above. The static transfer bench (Front end, section Linearity) reads the two tails together at the ends of ±90% FS, and at ss_1v62_0c they deliver 3.3 nA less at +90% FS than at mid-scale, against 114 nA in the first channel.

## Why the wells are on vdda

With the wells on the sources the two corners pull in opposite directions. A wider pair lowers the source, which helps the tail at ss_1v62_0c, but lowers the low-pin source at ff_1v98_85c as well, where the pair then leaves saturation (Input pair leaves saturation at the fast corner). Tied to vdda, the well raises |Vt| by the well-to-source voltage, which is about 1.1 V at ff_1v98_85c with the pin low and only about 0.2 V at ss_1v62_0c with the pin high. The fast corner gains most of it, so one wide pair closes both corners. The pair's length went from 8 to 16 µm at the same width for the fast, hot, low-supply crossing (Input pair leaves saturation at the fast corner), which costs the slow corner's tail 35 mV of its margin.

## Earlier sizes

The same bench on the earlier transconductor (pair w=32 l=8 with its wells on the sources, four tail units of w=60 l=12, no fixed sinks), with the VCO then in the tree (six nfet_01v8_lvt control diodes), gave `headroom_min_v` = 0.0539 V at tt, 0.0644 V at ss_1v62_0c and −0.0222 V at ff_1v98_85c. The first channel (pair w=12 l=8) had given −0.0354 V at ss_1v62_0c (Transconductor tail leaves saturation at the slow corner).
