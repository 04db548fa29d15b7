* ----------------------------------------------------------------------------
* telvane_bias.spice : estimated wire loads of the bias block
* ----------------------------------------------------------------------------
* Each net carries 0.1 fF per um of its estimated length in metal 1 or local
* interconnect. The extracted layout replaces this file once the block is drawn.

* ibias pin to the diode, 30 um
CWibias  ibias  vss  3f
* enable inverter output, 10 um
CWenb    enb    vss  1f
* nb and pb lines to the input stage, OTA and trim DAC, 200 um each
CWnb     nb     vss  20f
CWpb     pb     vss  20f
