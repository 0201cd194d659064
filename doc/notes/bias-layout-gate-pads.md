# Gate lanes of lld_bias left open at the trunks

The first drawing of lld_bias failed LVS (`signoff extract
signoff/lld_bias.toml lld_bias`): 13 nets in the layout against 10, with the
gates of both cascode rows and of the mirror row on nets of their own, and
port iref short of two gates.

Cause. Each gate lane is a Metal2 band 0.4 um tall, and its via stack onto
the Metal4 trunk was drawn over the band alone. The via areas are inset by
0.15 um a side, so no cut fitted in them.

Fix. Where a band is thinner than 0.9 um, the stack at the trunk is drawn
over a pad 0.9 um tall centred on the band. LVS then matched, and DRC stayed
clean.
