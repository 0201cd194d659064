# Full DAC current lost at 0.88 V on isink

With cascode fingers of 1u/1u, code 31 fell by up to 1.1 % at slow (ss, 1.08 V,
schematic) when vanode went from 3.6 to 3.0 V and isink from 1.47 to 0.88 V.

Cause. The narrow cascodes needed VGS near 0.54 V and were in triode with
0.145 V across them. The drain-induced shift of the hv source (about 20 mV per
volt of isink) then reached the mirror drains.

Fix. Cascode fingers of 3u/1u. The worst change is now -0.46 % at slow, -0.19 %
at typical and -0.16 % at fast.
