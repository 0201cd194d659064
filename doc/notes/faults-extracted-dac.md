# Schematic faults hidden by the extracted DAC

Once lld_bias and lld_dac were given their layout keys in
signoff/dalvcsel.toml, every bench of the whole IP simulates their
extracted netlists. Two planted faults edited only a schematic: the lost
inversion in the bit 4 code buffer and a power-down slip in the enable
inverter of lld_bias. A patch of that kind no longer reaches any
simulation, and the first of them also no longer applied to the DAC built
from leg cells.

Fix. Both faults now patch the DAC's schematic and its layout script alike,
so `make netlists pex` rebuilds a consistent extracted netlist:
- drive_inverters_on_code takes the gate of every drive inverter from the
  leg's code net. In the layout script the logic is one table row for all
  legs, so the slip reaches all of them. Run by hand on a patched copy
  (`signoff sim signoff/dalvcsel.toml trim --corner typical --samples 0`,
  commit a0df664) code 0 read 6.11 mA against the 1.7 to 2.3 mA of
  dac_code0.
- level_switch_on_vdd ties the gate of the level-shift switch to vdd, the
  path of design-review finding U2. The enable bench on a patched copy read
  pd_current 12.59 uA at typical against 10 uA.
