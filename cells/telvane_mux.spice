* ----------------------------------------------------------------------------
* telvane_mux.spice : eight-way transmission-gate mux
* ----------------------------------------------------------------------------
.subckt telvane_mux vmax vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7

* Sizes are set by a deselected node at the top rail, where the PMOS source
* sits at its gate voltage (Vsg = 0). There a pfet_01v8_lvt 7/6 leaks 0.27 nA
* at ff_hot against 9.2 nA for 7/0.7, because the threshold falls steeply
* below a few microns of length. Two series gates of the same total length
* leak more than one long gate, so the channel is not stacked.

* Each channel's PMOS sits in its own n-well. While the channel is closed the
* well is switched to the bus, so the PMOS has no body effect near 0.7 V at
* ss_cold, where it carries most of the current. While the channel is open
* the well and the PMOS gate are both on vmax, the higher of vdd and vdd18.
* A deselected node at VDD18 then sees no forward junction, and its PMOS
* Vsg is only the shortfall of vmax below VDD18.

* ----------------------------------------------------------------------------
* Channel 0
* ----------------------------------------------------------------------------
* NMOS 4 x 7/2 carries the range up to 0.65 V at ss_cold
xn0a  node0  on0   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn0b  node0  on0   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn0c  node0  on0   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn0d  node0  on0   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* PMOS 2 x 7/6 takes over above, leakage-limited at ff_hot
xp0a  node0  onb0  bus  well0  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp0b  node0  onb0  bus  well0  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* well switch, a small TG to the bus and a PMOS to vmax in a vmax well
xw0n  well0  on0   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw0p  well0  onb0  bus  well0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw0h  well0  on0   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Channel 1
* ----------------------------------------------------------------------------
xn1a  node1  on1   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn1b  node1  on1   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn1c  node1  on1   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn1d  node1  on1   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp1a  node1  onb1  bus  well1  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp1b  node1  onb1  bus  well1  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xw1n  well1  on1   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw1p  well1  onb1  bus  well1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw1h  well1  on1   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Channel 2
* ----------------------------------------------------------------------------
xn2a  node2  on2   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2b  node2  on2   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2c  node2  on2   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2d  node2  on2   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp2a  node2  onb2  bus  well2  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp2b  node2  onb2  bus  well2  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xw2n  well2  on2   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2p  well2  onb2  bus  well2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2h  well2  on2   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Channel 3
* ----------------------------------------------------------------------------
xn3a  node3  on3   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn3b  node3  on3   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn3c  node3  on3   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn3d  node3  on3   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3a  node3  onb3  bus  well3  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3b  node3  onb3  bus  well3  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xw3n  well3  on3   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw3p  well3  onb3  bus  well3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw3h  well3  on3   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Channel 4
* ----------------------------------------------------------------------------
xn4a  node4  on4   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn4b  node4  on4   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn4c  node4  on4   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn4d  node4  on4   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4a  node4  onb4  bus  well4  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4b  node4  onb4  bus  well4  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xw4n  well4  on4   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4p  well4  onb4  bus  well4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4h  well4  on4   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Channel 5
* ----------------------------------------------------------------------------
xn5a  node5  on5   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn5b  node5  on5   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn5c  node5  on5   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn5d  node5  on5   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5a  node5  onb5  bus  well5  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5b  node5  onb5  bus  well5  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xw5n  well5  on5   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw5p  well5  onb5  bus  well5 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw5h  well5  on5   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Channel 6
* ----------------------------------------------------------------------------
xn6a  node6  on6   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn6b  node6  on6   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn6c  node6  on6   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn6d  node6  on6   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp6a  node6  onb6  bus  well6  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp6b  node6  onb6  bus  well6  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xw6n  well6  on6   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw6p  well6  onb6  bus  well6 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw6h  well6  on6   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Channel 7
* ----------------------------------------------------------------------------
xn7a  node7  on7   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn7b  node7  on7   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn7c  node7  on7   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn7d  node7  on7   bus  vss  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp7a  node7  onb7  bus  well7  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp7b  node7  onb7  bus  well7  sky130_fd_pr__pfet_01v8_lvt w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xw7n  well7  on7   bus  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw7p  well7  onb7  bus  well7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw7h  well7  on7   vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42


* estimated wire loads
.include wires/telvane_mux.spice
.ends telvane_mux
