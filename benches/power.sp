* Supply power by block

* One supply for each block; the rail and ring draw through the soft rail's
Vdd_gm vdd_gm 0 {vdd}
Vdd_rail vdd_rail 0 {vdd}
Vdd_ls vdd_ls 0 {vdd}
Vdd_count vdd_count 0 {vdd}

* Host logic that buffers the code, outside the converter's power
Vlogic vlogic 0 {vdd}

* Reference current, drawn through the DAC's diode from the gm and DAC supply
Iref iref 0 1u

* Mid-scale input behind the source resistance
Vin source 0 0.6
Rsource source vin 10k

* Clock with 1 ns edges through the driver's resistance
Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source clk 1k

* Reset released after 2 us
Vreset reset_source 0 pwl(0 0 2u 0 2.001u {vdd})
Rreset reset_source rst_n 1k

* Code 32 through kit buffers
Xbuf0 d0 0 vlogic 0 sg13g2_buf_1
Xbuf1 d1 0 vlogic 0 sg13g2_buf_1
Xbuf2 d2 0 vlogic 0 sg13g2_buf_1
Xbuf3 d3 0 vlogic 0 sg13g2_buf_1
Xbuf4 d4 0 vlogic 0 sg13g2_buf_1
Xbuf5 d5 vlogic vlogic 0 sg13g2_buf_1

* Front end and counter from the leaf blocks
Xgm vin ix vgn vbp vdd_gm 0 fdsm_gm
Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vdd_gm 0 fdsm_dac
Xrail vrail vgn vbp vdd_rail 0 fdsm_softrail
Xring vrail vgn p n 0 fdsm_ring
Xls p n rck vdd_ls 0 fdsm_ls
Xcount rck clk rst_n bs vdd_count 0 fdsm_count

* Estimated wire loads
Cw_vin vin 0 10f
Cw_iref iref 0 10f
Cw_vgn vgn 0 15f
Cw_vbp vbp 0 15f
Cw_ix ix 0 8f
Cw_vrail vrail 0 12f
Cw_p p 0 3f
Cw_n n 0 3f
Cw_rck rck 0 4f
Cw_clk clk 0 5f
Cw_rst rst_n 0 5f
Cw_bs bs 0 5f
Cw_d0 d0 0 5f
Cw_d1 d1 0 5f
Cw_d2 d2 0 5f
Cw_d3 d3 0 5f
Cw_d4 d4 0 5f
Cw_d5 d5 0 5f

* Kick the ring out of its metastable point
.ic v(xring.r0)=0

.control
set num_threads=1
* Averages allow the loose step settings; the charge tolerance avoids the kit flops' stalls.
option method=gear maxord=2 reltol=1e-3 chgtol=1e-16
save i(Vdd_gm) i(Vdd_rail) i(Vdd_ls) i(Vdd_count) v(vdd_gm) v(rck) v(bs) v(vrail)

echo "progress: transient to 40 us"
tran 10n 40u

* Check that the ring runs and the rail has settled
meas tran level avg v(vdd_gm) from=20u to=40u
let half = level/2
meas tran ring_edges_start when v(rck)=half rise=1 td=20u
meas tran ring_edges_end when v(rck)=half rise=21 td=20u
let ring_mhz = 20/(ring_edges_end - ring_edges_start)/1e6
echo "ring_mhz = $&ring_mhz"
meas tran vrail_v avg v(vrail) from=20u to=40u

* Average each supply over 20 us
meas tran current_gm_dac avg i(Vdd_gm) from=20u to=40u
meas tran current_rail_ring avg i(Vdd_rail) from=20u to=40u
meas tran current_ls avg i(Vdd_ls) from=20u to=40u
meas tran current_count avg i(Vdd_count) from=20u to=40u

* Convert to power
let power_gm_dac_uw = -current_gm_dac*level*1e6
let power_rail_ring_uw = -current_rail_ring*level*1e6
let power_ls_uw = -current_ls*level*1e6
let power_count_uw = -current_count*level*1e6
let power_total_uw = power_gm_dac_uw + power_rail_ring_uw + power_ls_uw + power_count_uw
echo "power_gm_dac_uw = $&power_gm_dac_uw"
echo "power_rail_ring_uw = $&power_rail_ring_uw"
echo "power_ls_uw = $&power_ls_uw"
echo "power_count_uw = $&power_count_uw"
echo "power_total_uw = $&power_total_uw"
.endc
.end
