* ----------------------------------------------------------------------------
* latch_delayed.spice  stand-in latch with a 100 ps data delay
* ----------------------------------------------------------------------------
* BL reaches an ideal sampling switch through a 100 ps line, and the switch
* opens as WL falls through half the supply. A value is therefore captured
* when BL crosses half the supply at least 100 ps before that point, and held
* when it leaves no sooner than 100 ps before it: setup is 0.1 ns and hold
* -0.1 ns at every slew.
* The line is a lossless LTRA (5 nH and 2 pF over unit length: 50 ohm, 100
* ps). ngspice 45's T element reads 8 bytes outside its history on every
* transient after the first in one run (valgrind, one deck of two trials); a
* search deck on that line stopped once with an ngspice error in CI on another
* host and never here. The LTRA line reads nothing outside its memory there.

.subckt bf_cfgbit WL BL RWL RWLB RBL Q QB VDD VSS
OD   BL 0 BLD 0 delay_line
RT   BLD 0 50
SS   BLD S WL 0 sample
CS   S 0 1f
RS   S 0 1t
EQ   Q 0 S 0 1
EQB  QB 0 VDD S 1
RRBL RBL 0 1t
.model delay_line ltra r=0 g=0 l=5n c=2p len=1
.model sample sw vt=0.6 vh=0 ron=100 roff=1e12
.ends bf_cfgbit
