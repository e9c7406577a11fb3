# Flow setup miss on the asynchronous path to the outputs

The first run of the logic through the stock OpenROAD flow (flow/run.sh) ended with 3 setup violations and a worst setup slack of -10.81 ns, on READY, RUN and HOLD.
The constraints gave PD, BIAS_OK and PG a 10 ns bound (set_max_delay from the ports) and gave the outputs a 20 ns output delay against CLK. BIAS_OK reaches READY, RUN and HOLD through their gates alone, and a delay bound to a port with an output delay counts that delay too, so the path had 10 - 20 = -10 ns to spare before it started.
The outputs feed the analog blocks, which sample nothing, so they now carry a 20 ns bound (set_max_delay to the ports) in place of an output delay, and the 10 ns bound from the asynchronous inputs takes precedence on the paths that start there.
The next run, whose slow corner was then ss_100C_1v60, met every check, with a worst setup slack of 5.88 ns (PD to CK_RUN through the clock gate) and a worst hold slack of 0.14 ns at the fast corner.
