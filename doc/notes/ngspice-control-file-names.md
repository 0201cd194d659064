# Output file names built from a loop variable

In the ac bench, `wrdata gm_code$c.data` stopped ngspice with
"c.data: no such variable", because the variable name ran on into the suffix.
The name is written `gm_code{$c}.data`.
