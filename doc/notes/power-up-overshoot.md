# VCSEL current overshoot at power-up with vdd first

With vdd up first and the anode rail ramped over 10 us, the VCSEL current
peaked at 9.37 mA at typical, 8.97 mA at slow_cold and 9.79 mA at fast_hot,
against settled biases of 6.11, 6.05 and 6.20 mA (make sequencing, schematic).
That is 48 to 58 % above the bias.

Cause. The DAC already sinks its current when the anode rail starts, and the
cathode coupling capacitor (10 nF) carries C dV/dt on top of it through the
laser, 3.3 mA at 0.33 V/us. Both parts are off chip, so no change of the IP
removes this current.

Fix. The power-up order and slew go to the datasheet. With the anode rail
first, the peak equals the settled bias at every corner and ramp run. With vdd
first, the anode rail must rise no faster than 0.060 V/us (60 us for 3.6 V),
which kept the peak within 10 % at all three corners. The power and function
benches keep their 10 us ramp, because they read figures only after the
current has settled.
