* pb_bias: constant-gm reference on res_high_po with start-up and five cascoded outputs

.subckt pb_bias ib1 ib2 ib3 ib4 ibt vdd vss

* The drawing's dummy transistors and resistor strips have every terminal on vss or vdd, so
* LVS drops them and they are not listed here.

* gm devices and resistor
* two units of 19.5 uA at 3.25 uA/um, gm/Id 14.8 at tt, density and L copied by the input pairs
* Units are separate instances so that mismatch averages, which sets the spread of every bias current.
xmn1a ndrain1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1b ndrain1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* K = 4 as eight separate copies of one xmn1 unit
xmn2a ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2b ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2c ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2d ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2e ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2f ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2g ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2h ndrain2 ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1.67 kOhm at tt, gm*R of xmn1a and xmn1b together 0.96
* Segments have the width and nearly the length of a degeneration half, so head, width bias
* and tempco track.
xr1 rtop rmid vss sky130_fd_pr__res_high_po_5p73 l=13.4
xr2 rmid vss vss sky130_fd_pr__res_high_po_5p73 l=13.4

* NMOS cascodes
* hold both gm devices near 0.2 V drain
* Four 4 um fingers, as drawn. The low overdrive leaves the gm devices 50 mV above Vdsat at
* ss_cold and xmnc2 50 mV under pgate at ff, 1.71 V, 85 C.
xmnc1 ngate ncasc ndrain1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmnc2 pgate ncasc ndrain2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* PMOS mirror
* The sources are standard PMOS (|Vt| near 1 V) on purpose. The low-voltage cascode
* needs Vsg of the source above its Vsd plus the cascode Vdsat, and lvt sources miss that at ff_hot.
* two units each, Vdsat 0.25 V at ff_hot and 0.15 V at ss_cold, long L for matching
xmp1a psrc1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp1b psrc1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Vdsat 0.19 V at ff_hot
xmpc1 ngate pcasc psrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2a psrc2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp2b psrc2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpc2 pgate pcasc psrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* NMOS cascode bias
* half of one xmp1 unit, 10 uA
xmp3 ncasc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* diode of the ncasc stack, 10 uA
xmncd ncasc ncasc ntriode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sets ncasc between the gm devices' saturation at ss_cold and the cascodes' at ff, 1.71 V, 85 C
* triode, 0.19 V at tt (0.14 ss_cold, 0.26 ff_hot)
xmnct ntriode ncasc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=2 ad=0.3915 as=0.3915 pd=3.28 ps=3.28

* PMOS cascode bias
* copy of the ncasc stack, 10 uA
xmnsa pcasc ncasc nsink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* triode, as xmnct
xmnsb nsink ncasc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=2 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
* same density as xmpc1
xmpcd pcasc pcasc ptriode vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* triode, source Vsd 0.41 V at tt (0.30 ss_cold, 0.51 ff_hot)
xmpct ptriode pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78

* outputs
* one xmp1 unit each and a cascode at the density of xmpc1, over 10 MOhm from 0.3 to 0.9 V
xmpout1 psrcout1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpcout1 ib1 pcasc psrcout1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpout2 psrcout2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpcout2 ib2 pcasc psrcout2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpout3 psrcout3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpcout3 ib3 pcasc psrcout3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpout4 psrcout4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpcout4 ib4 pcasc psrcout4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ibt, the tuning loop's master cell
xmpout5 psrcout5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpcout5 ibt pcasc psrcout5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* Both cascode biases are fed from pgate, so pulling pgate low starts every branch at once.
* With xmstart removed the cell stays off after a supply ramp, so keep leakage paths off ngate and pgate.
* pull-up, 0.55 uA standing current
* Four devices of l = 5 in series in place of one of l = 20, whose bin has a negative Pclm at ss
* that BSIM4's parameter check rejects. The 4 to 8 um bin is valid at every corner.
* triode, upper three of the stack, 0.1 to 0.2 V each
xmpulla pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* triode
xmpullb pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* triode
xmpullc pull3 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpulld kick vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* triode switch, holds kick below 10 mV once ngate is up
xmsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pb_bias
