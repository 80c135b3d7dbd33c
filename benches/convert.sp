Convert: whole circuit calibrating, then converting 0.3, 0.6 and 0.9 V

.include ../cells/fdsm_core.spice

* supplies: the converter's own, and the host logic that buffers the code
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Iref iref 0 1u

* clock with 1 ns edges, rising at (n + 0.5) us, through the driver's resistance
Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source clk 1k

* reset held for 64 clocks
* Release it with a 20 ns edge, because at ss_cold a 1 ns edge stopped the transient with "timestep
* too small" 0.4 ns into the release.
Vreset reset_source 0 pwl(0 0 64.2u 0 64.22u {vdd})
Rreset reset_source rst_n 1k

* host input sequence: it wants 0.9 V from power-up, then 0.6, 0.3 and 0.9 V after calibration
Vsequence sequence 0 pwl(0 0.9 300u 0.9 301u 0.6 344u 0.6 344.1u 0.3 385u 0.3 385.1u 0.9)

* host honours busy: mid-scale while it is high, with a 100 ns edge
Rbusy busy busy_filtered 100k
Cbusy busy_filtered 0 1p
Bhost host 0 V = 0.6 * v(busy_filtered) / {vdd} + v(sequence) * (1 - v(busy_filtered) / {vdd})
Rsource host vin 10k

* calibration engine in d_cosim, ports packed MSB first
* Equal input thresholds, because a level between them reads as unknown and clocks the engine twice.
abridge_in [bs rst_n clk] [bs_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
acal [bs_d rst_n_d clk_d] [oor_d busy_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] engine
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fdsm_cal.vvp"]
abridge_out [oor_d busy_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [oor busy done code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* code buffers of the host logic
Xbuf0 d0 code0 vlogic 0 sg13g2_buf_1
Xbuf1 d1 code1 vlogic 0 sg13g2_buf_1
Xbuf2 d2 code2 vlogic 0 sg13g2_buf_1
Xbuf3 d3 code3 vlogic 0 sg13g2_buf_1
Xbuf4 d4 code4 vlogic 0 sg13g2_buf_1
Xbuf5 d5 code5 vlogic 0 sg13g2_buf_1

Xcore vin iref clk rst_n d0 d1 d2 d3 d4 d5 bs vdd 0 fdsm_core

* estimated wire loads
Cw_vin vin 0 10f
Cw_iref iref 0 10f
Cw_clk clk 0 5f
Cw_rst rst_n 0 5f
Cw_bs bs 0 5f
Cw_d0 d0 0 5f
Cw_d1 d1 0 5f
Cw_d2 d2 0 5f
Cw_d3 d3 0 5f
Cw_d4 d4 0 5f
Cw_d5 d5 0 5f

.control
set num_threads=1
* Counts allow loose step settings, and the charge tolerance avoids the kit flops' stalls.
* XSPICE would otherwise cut the truncation tolerance to 1, which nearly doubles the run time.
* With xtrtol=4 the deck stopped with "timestep too small" at tt, 8 us after reset release, where the
* toggle flop is first clocked. xtrtol=3 with gmin=1e-11 carried a scratch copy through 110 us at tt. In
* reset at ss_cold, code 32, the ring period is 0.086% from its value with reltol=1e-4 and trtol=1.
* At ss_cold the deck also stopped at 183 us, on a ring edge during the search, and rshunt=1e12 (1 pA/V
* from every node, among them the extracted blocks' floating metal) carried a scratch copy to 260 us.
option rshunt=1e12 klu method=gear maxord=2 reltol=1e-3 chgtol=1e-16 xtrtol=3 abstol=1e-11 vntol=1e-5 gmin=1e-11
save v(vdd) v(clk) v(rst_n) v(bs) v(done) v(oor) v(xcore.rck) v(xcore.xfront.p) v(xcore.xfront.vrail)
+ i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

echo "progress: transient to 427 us"
tran 10n 427u

* Read the calibrated code and the flags after calibration
meas tran level find v(vdd) at=310u
meas tran bit0 find v(d0) at=310u
meas tran bit1 find v(d1) at=310u
meas tran bit2 find v(d2) at=310u
meas tran bit3 find v(d3) at=310u
meas tran bit4 find v(d4) at=310u
meas tran bit5 find v(d5) at=310u
meas tran range_flag find v(oor) at=310u
let cal_code = (floor(bit0 / level + 0.5) + 2 * floor(bit1 / level + 0.5) + 4 * floor(bit2 / level + 0.5)
+ + 8 * floor(bit3 / level + 0.5) + 16 * floor(bit4 / level + 0.5) + 32 * floor(bit5 / level + 0.5))
let out_of_range = floor(range_flag / level + 0.5)
echo "cal_code = $&cal_code"
echo "out_of_range = $&out_of_range"

* Supply power over the mid-scale window
meas tran supply_current avg i(vdd) from=311.5u to=343.5u
let power_uw = -supply_current * level * 1e6
echo "power_uw = $&power_uw"

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata convert.txt v(vdd) v(clk) v(rst_n) v(bs) v(done) v(xcore.rck) v(xcore.xfront.p) v(xcore.xfront.vrail)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
