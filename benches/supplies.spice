* supplies.spice
* ----------------------------------------------------------------------------
* supplies.spice    testbench supply, references and input source
* ----------------------------------------------------------------------------

.param period = 31.25n
.param chop   = 0
.param chop_start = 0

vdd     vdd   0     {vdd}
vrefp   refp0 0     0.9
rrefp   refp0 vrefp 100
vrefn   refn0 0     0.1
rrefn   refn0 vrefn 100

* CHOP, static. A chopped run leaves the operating point straight, with
* the chop phase cleared, and CHOP rises as the transient starts, unless
* chop_start holds it high from the start.
vchop   chop  0     pwl(0 {chop_start * vdd} 100p {chop * vdd})

* transducer model, 1 Mohm and 2 pF a leg
rinp    inp   0     1meg
cinp    inp   0     2p
rinn    inn   0     1meg
cinn    inn   0     2p
