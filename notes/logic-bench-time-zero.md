# Logic bench reset missed at time zero

The first Icarus run of the new ctrl bench (make logic-bench) reported unknown outputs in PD and a CK_RUN pulse without RUN on the RTL, while the gate netlist passed.
PD and BIAS_OK were given their levels in their declarations, so the asynchronous reset went from unknown to low at time zero, before the flops' always blocks were waiting for it, and the flops never reset.
The benches now start PD (and, in the edge bench, every input) unknown and drive their levels 1 ns later, which gives the reset a real falling edge.
Both runs then pass 674 checks with no failure.
