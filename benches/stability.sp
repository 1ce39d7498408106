stability: loop gains of the CDS amplifier and the comparator's first stage

.include $ROOT/cells/dcinv.spice
.include $ROOT/cells/switch.spice
.include $ROOT/benches/pe_bias_stub.inc

vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vcp1 vcn1 vbn pe_bias_stub

* quiet levels for the plates that are driven in the element
vcol col 0 1.1
vref vref 0 0.5
vplate ydrive 0 0.8

* each loop is opened at an amplifier gate: a large inductor closes it at DC, a large
* capacitor injects the test signal, and a copy of the gate loads the open end
.param lbreak=1e6 cbreak=1

* CDS loop: A with C from COL and its state capacitor C_S in feedback; the second
* inductor stands in for the auto-zero that sets X in the element
xa vdd 0 xa ya vbp vcp vcn vdd 0 dcinv
ldc ya xfa 1e9
lcds xfa xa {lbreak}
ccds injecta xa {cbreak}
vcds injecta 0 dc 0 ac 1
xaload vdd 0 xfa yaload vbp vcp vcn vdd 0 dcinv
xca xfa pa sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xsacq pa col vdd 0 vdd 0 tgate
xcs1 x1a b1a sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xsx x1a xfa vdd 0 nswitch
xsy b1a ysa vdd 0 vdd 0 tgate
xsys ysa ya vdd 0 vdd 0 tgate
xsoff1 xfa xoff1 0 0 nswitch
xsoff2 xfa xoff2 0 0 nswitch
xsoff3 xfa xoff3 0 0 nswitch
xsaz xfa ya 0 0 nswitch
cwx xfa 0 4f
cwy ya 0 5f
cwys ysa 0 4f
cwb b1a 0 5f
cwp pa 0 8f

* A in auto-zero: X to Y, C to COL and C_S to VREF
xaz vdd 0 xz yz vbp vcp vcn vdd 0 dcinv
laz xfz xz {lbreak}
caz injectz xz {cbreak}
vaz injectz 0 dc 0 ac 1
xazload vdd 0 xfz yzload vbp vcp vcn vdd 0 dcinv
xsazon xfz yz vdd 0 nswitch
xcz xfz pz sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xszacq pz col vdd 0 vdd 0 tgate
xcsz x1z b1z sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xszx x1z xfz vdd 0 nswitch
xszy b1z ysz vdd 0 vdd 0 tgate
xszref ysz vref vdd 0 nswitch
cwxz xfz 0 4f
cwyz yz 0 5f
cwysz ysz 0 4f
cwbz b1z 0 5f
cwpz pz 0 8f

* K1 in auto-zero on C, with K2 on its output
xk1 vdd 0 zk k1 vbp vcp1 vcn1 vdd 0 dcinv
lk1 zfk zk {lbreak}
ck1 injectk zk {cbreak}
vk1 injectk 0 dc 0 ac 1
xk1load vdd 0 zfk k1load vbp vcp1 vcn1 vdd 0 dcinv
xscrst zfk k1 vdd 0 nswitch
xck zfk pk sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xskrd pk ydrive vdd 0 vdd 0 tgate
xk2 vdd 0 k1 k2 vbp vcp vcn 0 0 dcinv
xk1low k1 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwz zfk 0 3f
cwk1 k1 0 2f
cwpk pk 0 8f

.control
ac dec 20 10k 10g
let tcds = -v(xfa)/v(xa)
let taz = -v(xfz)/v(xz)
let tk1 = -v(zfk)/v(zk)
let cds_db = db(tcds)
let az_db = db(taz)
let k1_db = db(tk1)
let cds_ph = 180*cph(tcds)/pi
let az_ph = 180*cph(taz)/pi
let k1_ph = 180*cph(tk1)/pi
meas ac cds_fu when cds_db=0 fall=1
meas ac az_fu when az_db=0 fall=1
meas ac k1_fu when k1_db=0 fall=1
meas ac cds_phu find cds_ph at=cds_fu
meas ac az_phu find az_ph at=az_fu
meas ac k1_phu find k1_ph at=k1_fu
meas ac k1_gain find k1_db at=10k
meas ac cds_gain find cds_db at=10k
let cds_pm_deg = 180 + cds_phu
let a_az_pm = 180 + az_phu
let k1_az_pm = 180 + k1_phu
let az_pm_deg = min(a_az_pm, k1_az_pm)
echo "cds_pm_deg = $&cds_pm_deg"
echo "az_pm_deg = $&az_pm_deg"
echo "a_az_pm_deg = $&a_az_pm"
echo "k1_az_pm_deg = $&k1_az_pm"
echo "k1_gain_db = $&k1_gain"
echo "cds_loop_db = $&cds_gain"
.endc

.end
