# The model read no parameters in Icarus

## Seen

The first model run stopped with "gave 65 of the model's parameters" after a stream of "VVP ERROR: %cmp/u operand width mismatch" lines.

## Cause

The parameter reader compared the name it read with a case statement on string labels and with concatenations of string variables. Icarus compiles both as bit-vector compares of mismatched widths, so every compare failed or matched at random.

## Fix

Each name is compared with `==` against a string literal or a `$sformatf` result, which Icarus compares as strings. The model test (model/test_model.py) runs a hand-written parameter file at the loop's design point and checks the mean code against y − 4 = g u / (1 + 2d), and a file without the ctl pole must stop the run.
