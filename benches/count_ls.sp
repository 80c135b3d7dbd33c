* Level shifter and counter

.param vrail=0.72
.param fring=1.437meg
.param edge=150n

* supplies
Vdd vdd 0 {vdd}
Vrail vrail 0 {vrail}

* ring node with slow edges, then two VRAIL tap inverters for P and N
Vring ring 0 pulse(0 {vrail} 0.13u {edge} {edge} {0.5/fring - edge} {1/fring})
XMN1 p ring 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1 p ring vrail vrail sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 n p 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP2 n p vrail vrail sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* clock and reset through the driver's output resistance
Vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 3.2u 0 3.201u {vdd})
Rrst rst_src rst_n 1k

* blocks under test
Xls p n rck vdd 0 fdsm_ls
Xcount rck clk rst_n bs vdd 0 fdsm_count

* estimated wire loads
Cw_p p 0 3f
Cw_n n 0 3f
Cw_rck rck 0 4f
Cw_clk clk 0 5f
Cw_rst rst_n 0 5f
* BS load stands in for the engine's input bridge and its wire
Cw_bs bs 0 5f

.control
set num_threads=1
* The kit flops stall with 'timestep too small' at the default charge tolerance
option klu method=gear reltol=1e-4 chgtol=1e-16
save v(rck) v(bs) v(p) i(vdd) v(vdd)

* Simulate reset and a 64-clock window
echo "progress: transient to 74 us"
tran 2n 74u

* Count rising edges of RCK and P between clock edges 8 and 72
let clocks = 64
let t_first = 8.5005u
let t_last = t_first + clocks * 1u
let n = length(time)
let half = v(vdd) * 0.5
let tm = time[1,n-1]
let inwin = (tm gt t_first) * (tm le t_last)
let rck_hi = v(rck) gt half
let p_hi = v(p) gt (0.5 * vecmax(v(p)))
let rck_edges = floor(mean(rck_hi[1,n-1] * (1 - rck_hi[0,n-2]) * inwin) * length(tm) + 0.5)
let p_edges = floor(mean(p_hi[1,n-1] * (1 - p_hi[0,n-2]) * inwin) * length(tm) + 0.5)
let rck_per_cycle = rck_edges / p_edges
echo "rck_edges = $&rck_edges"
echo "ring_cycles = $&p_edges"
echo "rck_per_cycle = $&rck_per_cycle"

* Count ones registered one clock later, from the bitstream's area
meas tran bs_area integ v(bs) from=9.5055u to=73.5055u
meas tran vdd_level avg v(vdd) from=9u to=73u
let ones = floor(bs_area / (vdd_level * 1u) + 0.5)
let expected = 2 * clocks - rck_edges
let ones_error = abs(ones - expected)
echo "ones = $&ones"
echo "ones_expected = $&expected"
echo "ones_error = $&ones_error"

* Supply current of shifter and counter over the window
meas tran idd_avg avg i(vdd) from=8.5u to=72.5u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
