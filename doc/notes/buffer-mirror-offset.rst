Buffer duty spread from the mirrors
===================================

With 8-fin pair halves and single 4-fin or 8-fin mirror devices, the duty
cycle spread at ss was 0.70 to 0.77 % sigma, found by offsetting each device
by its own one-sigma threshold in turn on stand-in edges. The mirrors carried
half to two thirds of the variance. Wider mirror devices did not help, because at the
same current they moved toward weak inversion, where a millivolt of threshold
gives more current error, so the offset that they refer to the input stayed.

Each mirror device is now a stack of two 4-fin devices, which lowers the
mirror share of the offset, and the restoring inverters and the driver were
widened so that their thresholds matter less. The estimate at ss fell to
0.55 %, and the buffer bench measured 0.61 % over 64 seeds of both rings and
buffers at ss.
