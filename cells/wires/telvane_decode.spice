* ----------------------------------------------------------------------------
* telvane_decode.spice : estimated wire loads of the decoder
* ----------------------------------------------------------------------------
* Each net carries 0.1 fF per um of its estimated length in metal 1 or local
* interconnect. The extracted layout replaces this file once the block is drawn.

* select complements along the eight NAND gates, 60 um each
CWsel2b  sel2b  vss  6f
CWsel1b  sel1b  vss  6f
CWsel0b  sel0b  vss  6f

* gate drives from the decoder to the mux channels, 40 um each
CWon0    on0    vss  4f
CWonb0   onb0   vss  4f
CWon1    on1    vss  4f
CWonb1   onb1   vss  4f
CWon2    on2    vss  4f
CWonb2   onb2   vss  4f
CWon3    on3    vss  4f
CWonb3   onb3   vss  4f
CWon4    on4    vss  4f
CWonb4   onb4   vss  4f
CWon5    on5    vss  4f
CWonb5   onb5   vss  4f
CWon6    on6    vss  4f
CWonb6   onb6   vss  4f
CWon7    on7    vss  4f
CWonb7   onb7   vss  4f

* NAND stack nodes, 2 um each
CWstk0e  stk0e  vss  0.2f
CWstk0c  stk0c  vss  0.2f
CWstk0b  stk0b  vss  0.2f
CWstk1e  stk1e  vss  0.2f
CWstk1c  stk1c  vss  0.2f
CWstk1b  stk1b  vss  0.2f
CWstk2e  stk2e  vss  0.2f
CWstk2c  stk2c  vss  0.2f
CWstk2b  stk2b  vss  0.2f
CWstk3e  stk3e  vss  0.2f
CWstk3c  stk3c  vss  0.2f
CWstk3b  stk3b  vss  0.2f
CWstk4e  stk4e  vss  0.2f
CWstk4c  stk4c  vss  0.2f
CWstk4b  stk4b  vss  0.2f
CWstk5e  stk5e  vss  0.2f
CWstk5c  stk5c  vss  0.2f
CWstk5b  stk5b  vss  0.2f
CWstk6e  stk6e  vss  0.2f
CWstk6c  stk6c  vss  0.2f
CWstk6b  stk6b  vss  0.2f
CWstk7e  stk7e  vss  0.2f
CWstk7c  stk7c  vss  0.2f
CWstk7b  stk7b  vss  0.2f
