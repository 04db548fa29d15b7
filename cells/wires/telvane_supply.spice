* ----------------------------------------------------------------------------
* telvane_supply.spice : estimated wire loads of the supply block
* ----------------------------------------------------------------------------
* Each net carries 0.1 fF per um of its estimated length in metal 1 or local
* interconnect. The extracted layout replaces this file once the block is drawn.

* switch gates along their device rows, 100 um and 30 um
CWgate_vdd  gate_vdd  vss  10f
CWgate_18   gate_18   vss  3f

* hold and request logic, 20 um each
CWhold      hold      vss  2f
CWhold_b    hold_b    vss  2f
CWrst_b     rst_b     vss  2f
CWabsent    absent    vss  1f
CWvdd_b     vdd_b     vss  2f
CWs18_b     s18_b     vss  2f
CWnv        nv        vss  2f
CWn8        n8        vss  2f
CWdv        dv        vss  2f
CWd8        d8        vss  2f
CWmen_b     men_b     vss  2f
CWmux_en    mux_en_out vss 2f
