* Loop stability of the transconductor and soft rail

.include ../cells/fdsm_gm.spice
.include ../cells/fdsm_softrail.spice
.include ../cells/fdsm_front.spice

* Supply
Vdd vdd 0 {vdd}

* Code 32 through kit buffers, shared by the three front ends
Xbuf0 d0 0 vdd 0 sg13g2_buf_1
Xbuf1 d1 0 vdd 0 sg13g2_buf_1
Xbuf2 d2 0 vdd 0 sg13g2_buf_1
Xbuf3 d3 0 vdd 0 sg13g2_buf_1
Xbuf4 d4 0 vdd 0 sg13g2_buf_1
Xbuf5 d5 vdd vdd 0 sg13g2_buf_1
Cw_d0 d0 0 3f
Cw_d1 d1 0 3f
Cw_d2 d2 0 3f
Cw_d3 d3 0 3f
Cw_d4 d4 0 3f
Cw_d5 d5 0 3f

* The ring is linearised at its DC point, where every stage idles at its trip point. There it
* draws about 6.6 uA from the rail with 31 uS of conductance (tt), against 2.8 uA and 5.6 uS
* averaged over a running cycle. The extra conductance damps the rail pole, so the rail margin
* printed here is optimistic. The gate load on VGN and VBPR is a few tens of femtofarads either way.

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

* Rail loop, opened at the pass gate X
Iref_r iref_r 0 1u
Vin_r source_r 0 0.6
Rsource_r source_r vin_r 10k
Xgm_r vin_r ix_r vgn_r vbp_r vdd 0 fdsm_gm
Xdac_r iref_r vbp_r ix_r d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac
Xctl_r vrail_r x_drive vgn_r vbp_r vdd 0 fdsm_softrail_control
Vinj_r x_r x_drive dc 0 ac 0
Iinj_r 0 x_drive dc 0 ac 0
Xpass_r vrail_r x_r vdd 0 fdsm_softrail_pass
Xring_r vrail_r vgn_r p_r n_r 0 fdsm_ring
Xls_r p_r n_r rck_r vdd 0 fdsm_ls
Cw_iref_r iref_r 0 5f
Cw_vin_r vin_r 0 5f
Cw_vgn_r vgn_r 0 15f
Cw_vbp_r vbp_r 0 15f
Cw_ix_r ix_r 0 8f
Cw_vrail_r vrail_r 0 12f
Cw_p_r p_r 0 3f
Cw_n_r n_r 0 3f
Cw_rck_r rck_r 0 4f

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
Vgn_h gn_h 0 0.4
Vbpr_h bpr_h 0 0.4
Vnode_n node_n 0 0.8
XSN sn_h rail_h 0 0 sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN node_n gn_h sn_h 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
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
save v(vgn_f) v(vgn_drive) i(Vinj_f) v(x_r) v(x_drive) i(Vinj_r)
+ v(vrail_f) v(vrail_r) v(xctl_r.vd) v(xfront_h.vrail) v(xfront_h.vgn) v(xfront_h.xring.vbpr)
+ i(Vnode_n) i(Vnode_p) v(src_t) v(gate_t) i(Vdd)

* Find the operating points
op
let vrail_mid = v(vrail_r)
let vd_mid = v(xctl_r.vd)
let vrail_top = v(xfront_h.vrail)
let vgn_top = v(xfront_h.vgn)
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
set vgn_top = $&vgn_top
set vbpr_top = $&vbpr_top
set vtp = $&vtp

* Stop without figures when a rail has collapsed, because its loop gain would mean nothing
let collapsed = (v(vrail_f) lt 0.4) + (v(vrail_r) lt 0.4) + (v(xfront_h.vrail) lt 0.4)
if collapsed > 0
  echo "error: a soft rail sits below 0.4 V at the operating point"
  quit 1
end

* Inject voltage, then current, into the FVF loop
alter Vinj_f acmag=1
ac dec 20 0.1 1g
echo "fvf voltage injection done"
alter Vinj_f acmag=0
alter Iinj_f acmag=1
ac dec 20 0.1 1g
echo "fvf current injection done"
alter Iinj_f acmag=0

* Combine both into the FVF loop gain
let tv = -ac1.v(vgn_drive)/ac1.v(vgn_f)
let ib = -ac2.i(Vinj_f)
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_ph at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
let loop_gain_db = loop_db[0]
let ugf_khz = ugf_hz/1000
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&phase_margin_deg"

* Inject voltage, then current, into the rail loop
alter Vinj_r acmag=1
ac dec 20 1 1g
echo "rail voltage injection done"
alter Vinj_r acmag=0
alter Iinj_r acmag=1
ac dec 20 1 1g
echo "rail current injection done"

* Combine both into the rail loop gain
let tv = -ac3.v(x_drive)/ac3.v(x_r)
let ib = -ac4.i(Vinj_r)
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac rail_ugf_hz when loop_db=0 fall=1
meas ac rail_phase_at_ugf find loop_ph at=rail_ugf_hz
let rail_phase_margin_deg = 180 + rail_phase_at_ugf
let rail_loop_gain_db = loop_db[0]
let rail_ugf_khz = rail_ugf_hz/1000
echo "rail_loop_gain_db = $&rail_loop_gain_db"
echo "rail_ugf_khz = $&rail_ugf_khz"
echo "rail_phase_margin_deg = $&rail_phase_margin_deg"

* Bias the replica stacks at VIN 0.9 V
alter Vrail_h dc = $vrail_top
alter Vgn_h dc = $vgn_top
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
