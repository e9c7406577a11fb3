# Model logic missed its reset at time zero

The first run of the bench around the model counted four CK_RUN pulses before RUN where the logic gives three, and CK_RUN went unknown at the first clock after PD release.
The model's BIAS_OK started low, so the logic's asynchronous reset was low from time zero, before the flops' always blocks were waiting for it, and the pump's flop was never reset (the same race as in the logic bench).
The model now starts BIAS_OK unknown and passes PD to the logic 1 ns late, so that the reset always gets a falling edge.
