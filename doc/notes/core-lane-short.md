# outp shorted to outn by a widened lane

After the lanes were widened past the pair array, LVS reported the ports outp
and outn shorted.

Cause. Beyond the array a lane widens to the band of the lanes that stop
there, so the drain lane of the P side takes the height of both drain lanes.
The widened part started at the edge of the row, where the N drain lane
ends, and the two touched.

Fix. A lane keeps its own height for 0.6 um past the row and widens only
after that, so the lanes that stop at the row end are 0.6 um away.
