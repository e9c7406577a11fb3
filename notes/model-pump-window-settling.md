# Pump resistance read on an output still settling

With the flying capacitors ten times small, the model bench's pump run read a ripple share of 9.7, because the output, started near 2 VREG less 5 kohm times the load, was still falling through its 1.5 us window behind about 80 kohm and 40 pF.
The pump's current is now taken as the load plus the output capacitance times the slope between the window's two halves, and the peak to peak less the drift across the window, so that a settling output gives the same resistance and ripple as a settled one.
