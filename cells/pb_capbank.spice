* pb_capbank: fixed MIM and 5-bit binary MIM trim array per side, NMOS switches to vss

* The unit size, fixed count and switch width of each node are set where pb_lpf_open places the
* banks; the defaults here are only placeholders for a lone instance.
.subckt pb_capbank p n t0 t1 t2 t3 t4 vss cw=8.2 cl=8.2 nfix=28 wsw=2

* Every capacitor is m copies of the one unit cell, and every switch is m copies of one
* unit switch, so the binary ratio holds over the cap corner and through the off parasitics.
* Unit switch on resistance times unit capacitance is 59 ps (node 2) and 57 ps (node 1) at ss_cold.

* p side
xcfp p vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m={nfix}
xcp0 p bp0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=1
xmsp0 bp0 t0 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=1
xcp1 p bp1 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=2
xmsp1 bp1 t1 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=2
xcp2 p bp2 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=4
xmsp2 bp2 t2 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=4
xcp3 p bp3 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=8
xmsp3 bp3 t3 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=8
xcp4 p bp4 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=16
xmsp4 bp4 t4 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=16
* estimated wire load
cwp p vss 20f

* n side
xcfn n vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m={nfix}
xcn0 n bn0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=1
xmsn0 bn0 t0 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=1
xcn1 n bn1 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=2
xmsn1 bn1 t1 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=2
xcn2 n bn2 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=4
xmsn2 bn2 t2 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=4
xcn3 n bn3 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=8
xmsn3 bn3 t3 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=8
xcn4 n bn4 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} m=16
xmsn4 bn4 t4 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} m=16
* estimated wire load
cwn n vss 20f

.ends pb_capbank
