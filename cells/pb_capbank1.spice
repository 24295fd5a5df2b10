* pb_capbank1: node-1 trim bank, fixed MIM and a 5-bit binary MIM array per side, NMOS switches to vss

.subckt pb_capbank1 p n t0 t1 t2 t3 t4 vss

* Every capacitor is copies of the node-2 unit, so C1 = 2 C2 and the binary ratio hold over the
* cap corner. Bit k is 2^(k+1) units here, one unit switch per unit; unit on resistance times unit
* capacitance stays under 100 ps at ss_cold.
* The fixed count is set on the extracted banks for the trim span and step rows.

* p side
* 7.77 um unit: a node-1 step, two MIMs with their coupling to the node strips, is 279 fF at tt.
* The unit puts the trim range's ends about 1.7% inside the cutoff window over process and
* temperature.
* 90 fixed units: near Q = 0.707 the cutoff follows C1 alone, so this count, with the drawing's wider
* top-plate straps, sets the trim span (25.18 to 25.24%) and the largest step (2.176 to 2.185%)
* over the corners.
xcfp p vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=90
xcp0 p bp0 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=2
xmsp0 bp0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xcp1 p bp1 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=4
xmsp1 bp1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xcp2 p bp2 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=8
xmsp2 bp2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xcp3 p bp3 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=16
xmsp3 bp3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xcp4 p bp4 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=32
xmsp4 bp4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32

* n side
xcfn n vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=90
xcn0 n bn0 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=2
xmsn0 bn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xcn1 n bn1 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=4
xmsn1 bn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xcn2 n bn2 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=8
xmsn2 bn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xcn3 n bn3 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=16
xmsn3 bn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xcn4 n bn4 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=32
xmsn4 bn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32

.ends pb_capbank1
