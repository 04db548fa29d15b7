* ----------------------------------------------------------------------------
* telvane_pad.spice : estimated wire loads of the pad network
* ----------------------------------------------------------------------------
* Each net carries 0.1 fF per um of its estimated length in metal 1 or local
* interconnect. The extracted layout replaces this file once the block is drawn.

* OTA output to the series resistor and secondary clamps, 60 um
CWout    out    vss  6f
