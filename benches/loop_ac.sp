* FVF loop gain and ring headroom

.include ../cells/fdsm_gm.spice
.include ../cells/fdsm_softrail.spice
.include ../cells/fdsm_front.spice

* Supply
Vdd vdd 0 {vdd}

* Code through kit buffers, shared by both front ends; 32 at the operating point
Vlow low 0 0
Vhigh high 0 {vdd}
Xbuf0 d0 low vdd 0 sg13g2_buf_1
Xbuf1 d1 low vdd 0 sg13g2_buf_1
Xbuf2 d2 low vdd 0 sg13g2_buf_1
Xbuf3 d3 low vdd 0 sg13g2_buf_1
Xbuf4 d4 low vdd 0 sg13g2_buf_1
Xbuf5 d5 high vdd 0 sg13g2_buf_1
Cw_d0 d0 0 3f
Cw_d1 d1 0 3f
Cw_d2 d2 0 3f
Cw_d3 d3 0 3f
Cw_d4 d4 0 3f
Cw_d5 d5 0 3f

* FVF loop, opened between the follower's drain and VGN
Iref_f iref_f 0 1u
Vin_f source_f 0 0.6
Rsource_f source_f vin_f 10k
Xfol_f vin_f ix_f vgn_drive vbp_f vdd 0 fdsm_gm_follower
Vinj_f vgn_f vgn_drive dc 0 ac 0
Iinj_f 0 vgn_drive dc 0 ac 0
Xshunt_f ix_f vgn_f 0 fdsm_gm_shunt
Xdac_f iref_f vbp_f ix_f d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac
Xrail_f vrail_f vgn_f vbp_f vdd 0 fdsm_softrail
Xring_f vrail_f vgn_f p_f n_f 0 fdsm_ring
Xls_f p_f n_f rck_f vdd 0 fdsm_ls
Cw_iref_f iref_f 0 5f
Cw_vin_f vin_f 0 5f
Cw_vgn_f vgn_f 0 15f
Cw_vbp_f vbp_f 0 15f
Cw_ix_f ix_f 0 8f
Cw_vrail_f vrail_f 0 12f
Cw_p_f p_f 0 3f
Cw_n_f n_f 0 3f
Cw_rck_f rck_f 0 4f

* Closed front end at the top of the input span, for the headroom
Iref_h iref_h 0 1u
Vin_h source_h 0 0.9
Rsource_h source_h vin_h 10k
Xfront_h vin_h iref_h d0 d1 d2 d3 d4 d5 rck_h vdd 0 fdsm_front
Cw_iref_h iref_h 0 5f
Cw_vin_h vin_h 0 5f
Cw_rck_h rck_h 0 4f

* Replica stacks of one ring stage, biased by copies of the operating point
* The switch gates sit at the full rail, as they do while a node slews.
Vrail_h rail_h 0 0.8
Vbn_h bn_h 0 0.4
Vbpr_h bpr_h 0 0.4
Vnode_n node_n 0 0.8
XSN sn_h rail_h 0 0 sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN node_n bn_h sn_h 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Vnode_p node_p 0 0
XSP sp_h 0 rail_h rail_h sg13_lv_pmos w=8u l=0.15u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XTP node_p bpr_h sp_h rail_h sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Replica of the rail follower for its threshold (0.1 uA per square)
Vsrc_t src_t 0 {vdd}
Ivt gate_t 0 0.2125u
XMT gate_t gate_t src_t src_t sg13_lv_pmos w=8.5u l=4u ng=1 ad=2.89p as=2.89p pd=17.68u ps=17.68u

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vgn_f) v(vgn_drive) i(Vinj_f)
+ v(vrail_f) v(xrail_f.xctl.vd) v(xfront_h.vrail) v(xfront_h.xring.vbn) v(xfront_h.xring.vbpr)
+ i(Vnode_n) i(Vnode_p) v(src_t) v(gate_t) i(Vdd) v(high)

* Find the operating points
op
let vrail_mid = v(vrail_f)
let vd_mid = v(xrail_f.xctl.vd)
let vrail_top = v(xfront_h.vrail)
let vbn_top = v(xfront_h.xring.vbn)
let vbpr_top = v(xfront_h.xring.vbpr)
let supply_ua = -i(Vdd)*1e6
let vtp = v(src_t) - v(gate_t)
echo "vrail_mid_v = $&vrail_mid"
echo "vd_mid_v = $&vd_mid"
echo "vrail_top_v = $&vrail_top"
echo "op_supply_ua = $&supply_ua"
set vrail_mid = $&vrail_mid
set vd_mid = $&vd_mid
set vrail_top = $&vrail_top
set vbn_top = $&vbn_top
set vbpr_top = $&vbpr_top
set vtp = $&vtp
let vhigh = v(high)
set vhigh = $&vhigh

* Stop without figures when a rail has collapsed, because its loop gain would mean nothing
let collapsed = (v(vrail_f) lt 0.4) + (v(xfront_h.vrail) lt 0.4)
if collapsed > 0
  echo "error: a soft rail sits below 0.4 V at the operating point"
  quit 1
end

* FVF margin at codes 0 and 63 and inputs 0.3 and 0.9 V
* The case's levels are set with alter, then the loop is found by voltage and current injection.
set worst_margin = 1000

* Run code 0, input 0.3 V
alter Vlow dc = 0
alter Vhigh dc = 0
alter Vin_f dc = 0.3
alter Vinj_f acmag=1
alter Iinj_f acmag=0
ac dec 20 0.1 1g
alter Vinj_f acmag=0
alter Iinj_f acmag=1
ac dec 20 0.1 1g
let tv = -ac1.v(vgn_drive)/ac1.v(vgn_f)
let ib = -ac2.i(Vinj_f)
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_ph at=ugf_hz
let margin = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1000
let gain_db = loop_db[0]
echo "fvf code 0 input 0.3 V: gain $&gain_db dB, crossover $&ugf_khz kHz, margin $&margin deg"
if margin < $worst_margin
  set worst_margin = "$&margin"
end

* Run code 0, input 0.9 V
alter Vlow dc = 0
alter Vhigh dc = 0
alter Vin_f dc = 0.9
alter Vinj_f acmag=1
alter Iinj_f acmag=0
ac dec 20 0.1 1g
alter Vinj_f acmag=0
alter Iinj_f acmag=1
ac dec 20 0.1 1g
let tv = -ac3.v(vgn_drive)/ac3.v(vgn_f)
let ib = -ac4.i(Vinj_f)
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_ph at=ugf_hz
let margin = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1000
let gain_db = loop_db[0]
echo "fvf code 0 input 0.9 V: gain $&gain_db dB, crossover $&ugf_khz kHz, margin $&margin deg"
if margin < $worst_margin
  set worst_margin = "$&margin"
end

* Run code 63, input 0.3 V
alter Vlow dc = $vhigh
alter Vhigh dc = $vhigh
alter Vin_f dc = 0.3
alter Vinj_f acmag=1
alter Iinj_f acmag=0
ac dec 20 0.1 1g
alter Vinj_f acmag=0
alter Iinj_f acmag=1
ac dec 20 0.1 1g
let tv = -ac5.v(vgn_drive)/ac5.v(vgn_f)
let ib = -ac6.i(Vinj_f)
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_ph at=ugf_hz
let margin = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1000
let gain_db = loop_db[0]
echo "fvf code 63 input 0.3 V: gain $&gain_db dB, crossover $&ugf_khz kHz, margin $&margin deg"
if margin < $worst_margin
  set worst_margin = "$&margin"
end

* Run code 63, input 0.9 V
alter Vlow dc = $vhigh
alter Vhigh dc = $vhigh
alter Vin_f dc = 0.9
alter Vinj_f acmag=1
alter Iinj_f acmag=0
ac dec 20 0.1 1g
alter Vinj_f acmag=0
alter Iinj_f acmag=1
ac dec 20 0.1 1g
let tv = -ac7.v(vgn_drive)/ac7.v(vgn_f)
let ib = -ac8.i(Vinj_f)
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_ph at=ugf_hz
let margin = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1000
let gain_db = loop_db[0]
echo "fvf code 63 input 0.9 V: gain $&gain_db dB, crossover $&ugf_khz kHz, margin $&margin deg"
if margin < $worst_margin
  set worst_margin = "$&margin"
end

echo "phase_margin_deg = $worst_margin"

* Return to code 32 and mid-scale
alter Vlow dc = 0
alter Vhigh dc = $vhigh
alter Vin_f dc = 0.6
alter Iinj_f acmag=0

* Bias the replica stacks at VIN 0.9 V
alter Vrail_h dc = $vrail_top
alter Vbn_h dc = $vbn_top
alter Vbpr_h dc = $vbpr_top

* Sweep the NMOS stack's node up to the rail
* Saturation is taken where the stack current reaches 95% of its value with the node at the rail.
let sweep_step = $vrail_top/200
set sweep_step = $&sweep_step
dc Vnode_n 0 $vrail_top $sweep_step
let stack_n = -i(Vnode_n)
let limit_n = 0.95*stack_n[length(stack_n)-1]
meas dc knee_n when stack_n=limit_n rise=1
let headroom_n_mv = ($vrail_top - knee_n)*1000
echo "ring_headroom_n_mv = $&headroom_n_mv"
set headroom_n_mv = $&headroom_n_mv

* Sweep the PMOS stack's node up from ground
dc Vnode_p 0 $vrail_top $sweep_step
let stack_p = i(Vnode_p)
let limit_p = 0.95*stack_p[0]
meas dc knee_p when stack_p=limit_p fall=1
let headroom_p_mv = knee_p*1000
echo "ring_headroom_p_mv = $&headroom_p_mv"

* Keep the tighter of the two edges
let ring_headroom_mv = $headroom_n_mv
if headroom_p_mv < $headroom_n_mv
  let ring_headroom_mv = headroom_p_mv
end
echo "ring_headroom_mv = $&ring_headroom_mv"

* Report the rail's margin over the timing threshold
let vtp_mv = $vtp*1000
echo "follower_vtp_mv = $&vtp_mv"
let rail_overdrive_mv = ($vrail_mid - $vd_mid - $vtp)*1000
echo "rail_overdrive_mv = $&rail_overdrive_mv"
.endc
.end
