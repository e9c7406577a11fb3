# REFSS short of FB at RUN at ss_cold

With a 0.42 um transmission gate between FB and REFSS, REFSS was 8.3 mV below FB at RUN at ss_cold in loop_core (schematic), against 5 mV. The gate's resistance at a 0.75 V level and a 1.62 V supply adds to the divider's 0.67 Mohm.
The gate is now 1 um NMOS and 2 um PMOS, and the error is 0.5 mV at ss_cold and below 0.02 mV at tt and ff_hot.
