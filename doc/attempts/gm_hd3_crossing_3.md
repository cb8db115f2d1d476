# gm_hd3 at ff_1v62_85c, attempt 3

A self-cascode pair: each w=256 l=8 input device gets a w=128 l=8 device on its source side, which holds the lower device's Vds nearly constant and cuts its drain effect. It was run on a scratch copy of the tree, with a copy of gm_op that reads the drain-side device from its own source node.

| Run | gm_hd3 at ff_1v62_85c | Other figures |
|---|---|---|
| scratch `signoff sim` of gm_transfer and gm_op on the copy, source-side device w=128 | −80.35 dBc | gm_hd3 −77.11 dBc at ss_1v62_0c, the drain-side device 7.8 mV out of saturation at 150% FS, the source-side device in triode |
| the same with a source-side device of w=64 | −81.22 dBc | gm_hd3 −69.89 dBc at ss_1v62_0c, the slow tail keeps 0.044 V |

Not kept. The crossing is met, but the source rises by the source-side device's drop, and the slow corner's high-pin tail then loses enough output resistance to miss gm_hd3 at ss_1v62_0c, a row of every CI run. With the power margin of 0.82 µW, more tail current cannot pay for it. The row stays pending with attempt 2's figure.
