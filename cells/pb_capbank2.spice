* pb_capbank2: node-2 trim bank, fixed MIM and a 5-bit binary MIM array per side, NMOS switches to vss

.subckt pb_capbank2 p n t0 t1 t2 t3 t4 vss

* Every capacitor is copies of one unit, so the binary ratio holds over the cap corner. The ADC's
* sampling capacitors (17 units of 7.7 um per side in the benches) are the ADC's own. Bit k is
* 2^k units, one unit switch per unit; unit on resistance times unit capacitance stays under
* 100 ps at ss_cold.
* The fixed count is set on the extracted banks for the trim span and step rows.

* p side
* 7.77 um unit: a step, the MIM with its coupling to the node strips, is 138 fF at tt.
* 31 fixed units with the ADC's 2 pF set Q, under 0.01 dB of peaking at the trimmed code at tt.
xcfp p vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=31
xcp0 p bp0 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=1
xmsp0 bp0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xcp1 p bp1 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=2
xmsp1 bp1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xcp2 p bp2 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=4
xmsp2 bp2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xcp3 p bp3 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=8
xmsp3 bp3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xcp4 p bp4 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=16
xmsp4 bp4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16

* n side
xcfn n vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=31
xcn0 n bn0 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=1
xmsn0 bn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xcn1 n bn1 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=2
xmsn1 bn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xcn2 n bn2 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=4
xmsn2 bn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xcn3 n bn3 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=8
xmsn3 bn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xcn4 n bn4 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=16
xmsn4 bn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16

.ends pb_capbank2
