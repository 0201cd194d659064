# DAC soft start faster than planned

The plan asks for a DAC current that ramps with a time constant near 1 us. Each
leg's gate is fed through 493 kohm (rppd) into 4.06 pF (cap_cmim), an RC of
2.0 us. In block power-up runs of lld_bias and lld_dac (schematic, vdd ramped
over 1 us, anode over 10 us, a bit switched on at 30 us), the current moved 10
to 90 % in 0.91 us at tt, 1.37 us at ss and 0.66 us at ff. That is an
exponential of 0.3 to 0.6 us.

Cause. The mirror current is a steep function of its gate voltage, so it
rises over a short part of the RC charge.

No change was made. The ramp is still over 15 periods of the 25 MHz cathode
resonance, and the runs showed no ringing on isink (under 2 mV). A longer RC
would delay the power-up settling that the power and function benches count
on. These block runs were made outside the project's benches, and the
supply-sequencing run is still pending.

Later change. The enable bench needs the sink to stop soon after en falls,
so the soft-start resistors are now 165 kohm, an RC of 0.67 us (note on the
power-down off time). The figures above belong to the 493 kohm first cut.
