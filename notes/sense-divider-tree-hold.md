# Divider tap tree at the hold taps

With regular-threshold transmission gates of W = 0.42 um, L = 0.15 um, the tree's series resistance at ss_cold was 132 kohm with TOP at 2.5 V but 4.7 Mohm with TOP at VDD (divider bench, hold copy), and the operating point at code 5 converged to a false solution with an FB/TOP ratio of 0.972.
With VOUT tied to VDD before RUN the taps sit near 0.75 V at 1.62 V, where the NMOS has 0.87 V of gate drive against a threshold raised by 0.75 V of source bias, and the PMOS has only 0.75 V against its own threshold, so both were in weak inversion.
FB must still follow the taps in this state, because REFSS follows FB through a switch until RUN.
The gates were changed to nfet_01v8_lvt and pfet_01v8_lvt, which brought the worst tree resistance at ss_cold to 304 kohm in hold and 109 kohm in run.
Every gate that is off still sits 0.3 V or more beyond its threshold, because the off NMOS has its gate at VSS and the off PMOS its gate at VDD, both well outside the tap range, and the step error at ff_hot stays at 0.009%.
The bench now sets the string's taps with `.nodeset`, because the kit resistor's voltage law could diverge from a zero start.
