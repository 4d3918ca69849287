# Test currents read as the same sink current missed the transfer bench

The loop model's test currents were first taken as the normal-mode input that gives the same current
sunk from SUM as test mode. At tt that gave 19.54 and 178.47 uA, which put the model's test-mode
density 0.20 and 0.49% FS below that of the transfer bench. The transfer bench's own comparison of
test mode against the external input is -0.031 and -0.28% FS.

Cause: in test mode the test units' gates hang on VBP, and their tunnelling current lowers every copy
of VBP, the DAC included. The input deck reads the steady DAC current at 62.32 uA in normal mode,
61.77 uA in test mode with TSEL low and 62.02 uA with TSEL high. The density is the ratio of the sink
to the DAC, so most of the lower sink cancels.

Fix: the test sink is referred to normal mode's DAC current (sink times DAC in normal mode over DAC in
test mode) before it is turned into an input current. That gives 19.94 and 179.45 uA at tt, which
agree with the transfer bench's -0.031 and -0.28% FS. The same-sink figures are still printed beside
them.
