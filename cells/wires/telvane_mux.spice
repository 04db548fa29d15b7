* ----------------------------------------------------------------------------
* telvane_mux.spice : estimated wire loads of the mux
* ----------------------------------------------------------------------------
* Each net carries 0.1 fF per um of its estimated length in metal 1 or local
* interconnect. The extracted layout replaces this file once the block is drawn.
* The n-well junction of each channel's well is not included.

* bus along the eight channels and on to the input stage, 180 um
CWbus    bus    vss  18f

* well switch nets, 20 um each
CWwell0  well0  vss  2f
CWwell1  well1  vss  2f
CWwell2  well2  vss  2f
CWwell3  well3  vss  2f
CWwell4  well4  vss  2f
CWwell5  well5  vss  2f
CWwell6  well6  vss  2f
CWwell7  well7  vss  2f
