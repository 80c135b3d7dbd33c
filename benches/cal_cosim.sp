* Calibration engine in the loop

.param vrail=0.72
.param fcentre=1.5meg

* supplies
Vdd vdd 0 {vdd}
Vrail vrail 0 {vrail}

* clock and reset through the driver's output resistance
Vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 3.2u 0 3.201u {vdd})
Rrst rst_src rst_n 1k

* engine, packed ports listed MSB first
* The input thresholds are equal because a level between them reads as unknown, and the
* 0-x-1 passage then clocks the engine twice on one edge.
abridge_in [bs rst_n clk] [bs_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
acal [bs_d rst_n_d clk_d] [oor_d busy_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] engine
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fdsm_cal.vvp"]
abridge_out [oor_d busy_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [oor busy done code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* code buffers
Xbuf0 d0 code0 vdd 0 sg13g2_buf_1
Xbuf1 d1 code1 vdd 0 sg13g2_buf_1
Xbuf2 d2 code2 vdd 0 sg13g2_buf_1
Xbuf3 d3 code3 vdd 0 sg13g2_buf_1
Xbuf4 d4 code4 vdd 0 sg13g2_buf_1
Xbuf5 d5 code5 vdd 0 sg13g2_buf_1

* Behavioural ring standing in for the analog core
* Its phase is integrated on a 1 nF node in cycles, and its frequency rises 0.0078 clock a code,
* scaled so that code 33 gives 1.5 MHz.
Bcode code_value 0 V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / {vdd}
Bphase 0 phase I = 1n * {fcentre} * (1.24 + 0.0078 * v(code_value)) / (1.24 + 0.0078 * 33) * (time > 0 ? 1 : 0)
Cphase phase 0 1n
Rphase phase 0 1e12
Bring ring 0 V = {vrail} * (0.5 + 0.5 * tanh(4 * sin(2 * pi * v(phase))))

* VRAIL tap inverters for P and N
XMN1 p ring 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 p ring vrail vrail sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 n p 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 n p vrail vrail sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* blocks under test
Xls p n rck vdd 0 fdsm_ls
Xcount rck clk rst_n bs vdd 0 fdsm_count

* estimated wire loads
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

.control
set num_threads=1
* Loosen the step for the flops, and keep the charge tolerance that avoids their stalls
* Leave trtol for the bridges at the XSPICE default of 1, because 7 stalls the run
option klu method=gear maxord=2 reltol=1e-3 chgtol=1e-16
save v(vdd) v(done) v(busy) v(oor) v(code_value)

* Simulate reset and the whole search
echo "progress: transient to 246 us"
tran 10n 246u

* Time the search from the first clock edge after reset release
meas tran t_done when v(done)=0.6 rise=1
let cal_clocks = floor((t_done - 3.5005u) / 1u + 0.5) + 1
echo "cal_clocks = $&cal_clocks"

* Read the outputs in reset and at the end
meas tran vdd_level find v(vdd) at=2u
meas tran busy_reset find v(busy) at=2u
meas tran done_reset find v(done) at=2u
meas tran code_reset find v(code_value) at=2u
meas tran code_end find v(code_value) at=245.5u
meas tran done_end find v(done) at=245.5u
meas tran busy_end find v(busy) at=245.5u
meas tran oor_end find v(oor) at=245.5u
let busy_in_reset = floor(busy_reset / vdd_level + 0.5)
let done_in_reset = floor(done_reset / vdd_level + 0.5)
let code_in_reset = floor(code_reset + 0.5)
let code = floor(code_end + 0.5)
let done = floor(done_end / vdd_level + 0.5)
let busy = floor(busy_end / vdd_level + 0.5)
let out_of_range = floor(oor_end / vdd_level + 0.5)
let ring_clk = 1.5 * (1.24 + 0.0078 * code) / (1.24 + 0.0078 * 33)
echo "busy_in_reset = $&busy_in_reset"
echo "done_in_reset = $&done_in_reset"
echo "code_in_reset = $&code_in_reset"
echo "code = $&code"
echo "done = $&done"
echo "busy = $&busy"
echo "out_of_range = $&out_of_range"
echo "ring_clk = $&ring_clk"
.endc
.end
