# Bench parameter named after an ngspice keyword

The first IF source took its AC magnitude from a subcircuit parameter named
`ac`. ngspice substituted the parameter for the keyword `ac` on the source
line itself, and the deck stopped with "unknown parameter".

Fix. The parameter is named `acmag`. No bench parameter shares a name with a
keyword or an instance (the test current source is `itest`, its parameter
`probe`).
