# Real-number model over the corners

This page is written by model/patterns.py (`make model-patterns`), which runs the model
bench at every corner through `signoff sim` and then the model's full-array patterns
with each corner's parameters. Every figure on it comes from the model, except the
transistor access times, which come from the access bench's circuit with the
extracted slice, as the model bench simulates it.

## Read access against the transistors

The read case is the access bench's second run: a '1' read of row 0 at edge 10 and a
'0' read of row 127 at edge 11, CLK to Q at half supply. The specification's limit
of 20 % holds at tt.

| corner | '1' read, model | '1' read, transistors | '0' read, model | '0' read, transistors | error |
|---|---|---|---|---|---|
| tt | 122.7 ns | 122.8 ns | 94.0 ns | 97.5 ns | 3.7 % |
| ss_cold | 534.1 ns | 523.7 ns | 381.0 ns | 443.0 ns | 14.0 % |
| ff_hot | 47.4 ns | 42.9 ns | 43.1 ns | 39.3 ns | 10.6 % |
| sf_cold | 241.1 ns | 240.5 ns | 156.4 ns | 163.2 ns | 4.2 % |
| fs_hot | 71.6 ns | 72.6 ns | 65.3 ns | 66.7 ns | 2.2 % |

## Full-array patterns

Every word is written and read back at 1 MHz after calibration; a read counts as right
when the word on Q at the next rising edge is the one written. March C- is one pass:
up or down (w0), up (r0, w1), up (r1, w0), down (r0, w1), down (r1, w0), (r0).

| corner | code | all0 | all1 | checkerboard | inverse_checkerboard | march_c_minus | worst access | power |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 10240 bits | 123.1 ns | 2.69 uW |
| ss_cold | 0 | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 10240 bits | 538.8 ns | 0.87 uW |
| ff_hot | 2 | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 10240 bits | 49.4 ns | 8.34 uW |
| sf_cold | 0 | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 10240 bits | 241.7 ns | 1.49 uW |
| fs_hot | 2 | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 2048 bits | 0 of 10240 bits | 73.1 ns | 4.85 uW |

The cells give the bit errors of each pattern over the bits read. The power is the
supply's average over the whole run, periphery energy per cycle from the periphery
block, bank current integrated on every bitline, and the array's hold leakage.
