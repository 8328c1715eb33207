.subckt switch_bank vss lx ph1 ph2 ph3 ph4 a1 a2 a3 a4 vcm

* TANK AND COUPLING
* The inverter's drains and the switch node already give about 2.9 pF at lx, so the tank cap only tunes 10 nH to
* 900 MHz.
xctank lx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10     $ 0.21 pF
xcx1 lx sw sky130_fd_pr__cap_mim_m3_1 w=20 l=20         $ 6 x 0.82 pF, under 36 ohm at 900 MHz against ~90 ohm mixer input
xcx2 lx sw sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx3 lx sw sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx4 lx sw sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx5 lx sw sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx6 lx sw sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* KEEPER
* Holds the switch node at vcm while every switch is off, so the first phase after sw_en does not kick the arms.
xrkeep sw vcm vss sky130_fd_pr__res_high_po w=1.41 l=42.15    $ 10 kohm, against the 5 kohm floor

* SWITCHES
* W = 130 um gives 19.7 ohm at ss_cold and 23.1 ohm at ss_hot, extracted, against the 25 ohm budget; 26 fingers
* of 5 um.
xsw1 sw ph1 a1 vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16
xsw2 sw ph2 a2 vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16
xsw3 sw ph3 a3 vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16
xsw4 sw ph4 a4 vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16

* ARMS
* R_H = 1 kohm as two 2 kohm strips in parallel for matching area; C_H = 6 x 0.82 pF to vss so the RF current never
* reaches vcm.
xrh1a a1 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28
xrh1b a1 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28
xrh2a a2 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28
xrh2b a2 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28
xrh3a a3 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28
xrh3b a3 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28
xrh4a a4 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28
xrh4b a4 vcm vss sky130_fd_pr__res_high_po w=2.85 l=16.28

xch1a a1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch1b a1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch1c a1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch1d a1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch1e a1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch1f a1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch2a a2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch2b a2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch2c a2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch2d a2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch2e a2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch2f a2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch3a a3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch3b a3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch3c a3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch3d a3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch3e a3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch3f a3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch4a a4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch4b a4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch4c a4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch4d a4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch4e a4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch4f a4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends switch_bank
