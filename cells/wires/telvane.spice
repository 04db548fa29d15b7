* ----------------------------------------------------------------------------
* telvane.spice : estimated wire loads from the control logic
* ----------------------------------------------------------------------------
* Each net carries 0.1 fF per um of its estimated length in metal 2.

* enables and select to the bias block and the decoder, 150 um each
CWbuf_en    buf_en    vss  15f
CWmux_en    mux_en    vss  15f
CWmux_sel2  mux_sel2  vss  15f
CWmux_sel1  mux_sel1  vss  15f
CWmux_sel0  mux_sel0  vss  15f

* supply-switch drives to the supply block, 100 um each
CWsup_vdd   sup_vdd   vss  10f
CWsup_18    sup_18    vss  10f

* trim code to the DAC switches, 250 um each
CWcode5     code5     vss  25f
CWcode4     code4     vss  25f
CWcode3     code3     vss  25f
CWcode2     code2     vss  25f
CWcode1     code1     vss  25f
CWcode0     code0     vss  25f
