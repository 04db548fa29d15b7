* ----------------------------------------------------------------------------
* telvane_levelshift.spice : estimated wire loads of the level shifter
* ----------------------------------------------------------------------------
* Each net carries 0.1 fF per um of its estimated length in metal 1 or local
* interconnect. The extracted layout replaces this file once the block is drawn.

* input from the control logic and output to its block, 20 um each
CWin   in   vss  2f
CWout  out  vss  2f
