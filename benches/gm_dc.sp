* Transconductor and DAC operating points
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/fdsm_gm.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 vsrc=0.6

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* Reference current drawn out of IREF
Iref iref 0 1u

* Input behind the 10 kOhm source
Vin src 0 {vsrc}
Rsrc src vin 10k

* Code bits through kit buffers
Vb0 b0 0 {vdd*c0}
Vb1 b1 0 {vdd*c1}
Vb2 b2 0 {vdd*c2}
Vb3 b3 0 {vdd*c3}
Vb4 b4 0 {vdd*c4}
Vb5 b5 0 {vdd*c5}
Xbuf0 d0 b0 vddd 0 sg13g2_buf_1
Xbuf1 d1 b1 vddd 0 sg13g2_buf_1
Xbuf2 d2 b2 vddd 0 sg13g2_buf_1
Xbuf3 d3 b3 vddd 0 sg13g2_buf_1
Xbuf4 d4 b4 vddd 0 sg13g2_buf_1
Xbuf5 d5 b5 vddd 0 sg13g2_buf_1

* Transconductor in its halves, M2's current read at its own VSS
Xfol vin ix vgn vbp vdd 0 fdsm_gm_follower
Xshunt ix vgn m2ss fdsm_gm_shunt
Vm2 m2ss 0 0
Xdac iref vbp ixd d0 d1 d2 d3 d4 d5 vddd 0 fdsm_dac
Vdac ixd ix 0

* Unit copies on VGN elsewhere, drains at the low end of their range
XCOPY1 cd1 vgn c1_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCOPY2 c1_1 vgn c1_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCOPY3 c1_2 vgn c1_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCOPY4 c1_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vcd1 cd1 0 0.3

* Wire loads
Cw1 vin 0 5f
Cw2 ix 0 8f
Cw3 vgn 0 15f
Cw4 vbp 0 15f
Cw5 iref 0 5f
Cw6 d0 0 3f
Cw7 d1 0 3f
Cw8 d2 0 3f
Cw9 d3 0 3f
Cw10 d4 0 3f
Cw11 d5 0 3f

.option method=gear reltol=1e-4
.nodeset v(vbp)={vdd-0.75} v(iref)={vdd-0.75} v(ix)=0.57 v(vgn)=0.31

.control
set num_threads=1

* Worst cases start far above any margin
set m1_worst = 1e3
set m2_worst = 1e3
set sink_worst = 1e3
set sink3_worst = 1e3
set m6_worst = 1e3
set copy_worst = 1e3
set i0_worst = 1e3
set unit_worst = 1e3
set turn_worst = 1e3
set div_worst = 1e3
set vgn_max = 0
set vgn_min = 2
set vx_max = 0
set vx_min = 2
set m2_vdsat_max = 0
set copy_vdsat_max = 0

* Operating points at codes 0, 32, 63 and inputs 0.3, 0.6, 0.9 V
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"
foreach code 0 32 63
  set high = 0
  set top = 0
  if $code = 32
    set top = $vdd_value
  end
  if $code = 63
    set high = $vdd_value
    set top = $vdd_value
  end
  alter Vb0 dc = $high
  alter Vb1 dc = $high
  alter Vb2 dc = $high
  alter Vb3 dc = $high
  alter Vb4 dc = $high
  alter Vb5 dc = $top
  foreach vinput 0.3 0.6 0.9
    alter Vin dc = $vinput
    op
    let im2 = i(Vm2)*1e6
    let idac = i(Vdac)*1e6
    let vx = v(ix)
    let vg = v(vgn)
    let m1_margin = (abs(@n.xfol.xm1.nsg13_lv_pmos[vds]) - abs(@n.xfol.xm1.nsg13_lv_pmos[vdss]))*1000
    let m2_margin = (@n.xshunt.xm2a.nsg13_lv_nmos[vds] - @n.xshunt.xm2a.nsg13_lv_nmos[vdss])*1000
    let m2_vdsat = v(ix) - @n.xshunt.xm2a.nsg13_lv_nmos[vds] + @n.xshunt.xm2a.nsg13_lv_nmos[vdss]
    let copy_vdsat = v(cd1) - @n.xcopy1.nsg13_lv_nmos[vds] + @n.xcopy1.nsg13_lv_nmos[vdss]
    let copy_margin = (@n.xcopy1.nsg13_lv_nmos[vds] - @n.xcopy1.nsg13_lv_nmos[vdss])*1000
    let sink_margin = (@n.xfol.xsink.xma.nsg13_lv_nmos[vds] - @n.xfol.xsink.xma.nsg13_lv_nmos[vdss])*1000
    let sink3_margin = (@n.xfol.xsink3.xma.nsg13_lv_nmos[vds] - @n.xfol.xsink3.xma.nsg13_lv_nmos[vdss])*1000
    let m6_margin = (abs(@n.xfol.xm6a.nsg13_lv_pmos[vds]) - abs(@n.xfol.xm6a.nsg13_lv_pmos[vdss]))*1000
    let i0_margin = (abs(@n.xdac.xm0a.nsg13_lv_pmos[vds]) - abs(@n.xdac.xm0a.nsg13_lv_pmos[vdss]))*1000
    let turn_margin = (abs(@n.xdac.xmoa.nsg13_lv_pmos[vds]) - abs(@n.xdac.xmoa.nsg13_lv_pmos[vdss]))*1000
    let div_margin = (@n.xdac.xmnoa.nsg13_lv_nmos[vds] - @n.xdac.xmnoa.nsg13_lv_nmos[vdss])*1000
    let unit_margin = (abs(@n.xdac.xu0.nsg13_lv_pmos[vds]) - abs(@n.xdac.xu0.nsg13_lv_pmos[vdss]))*1000
    let unit5_margin = (abs(@n.xdac.xu5.nsg13_lv_pmos[vds]) - abs(@n.xdac.xu5.nsg13_lv_pmos[vdss]))*1000
    if unit5_margin < unit_margin
      let unit_margin = unit5_margin
    end
    echo "code $code vin $vinput: im2_ua $&im2 idac_ua $&idac vx $&vx vgn $&vg"
    echo "  margins mv: m1 $&m1_margin m2 $&m2_margin sink $&sink_margin copy_at_0.3 $&copy_margin"
    echo "  margins mv: m3 sink $&sink3_margin m6 $&m6_margin"
    echo "  margins mv: i0 $&i0_margin units $&unit_margin turnaround $&turn_margin divider $&div_margin"
    echo "  vdsat: m2 stack $&m2_vdsat, unit copy at 0.3 V $&copy_vdsat"
    if m1_margin < $m1_worst
      set m1_worst = "$&m1_margin"
    end
    if m2_margin < $m2_worst
      set m2_worst = "$&m2_margin"
    end
    if copy_margin < $copy_worst
      set copy_worst = "$&copy_margin"
    end
    if sink_margin < $sink_worst
      set sink_worst = "$&sink_margin"
    end
    if sink3_margin < $sink3_worst
      set sink3_worst = "$&sink3_margin"
    end
    if m6_margin < $m6_worst
      set m6_worst = "$&m6_margin"
    end
    if i0_margin < $i0_worst
      set i0_worst = "$&i0_margin"
    end
    if unit_margin < $unit_worst
      set unit_worst = "$&unit_margin"
    end
    if turn_margin < $turn_worst
      set turn_worst = "$&turn_margin"
    end
    if div_margin < $div_worst
      set div_worst = "$&div_margin"
    end
    if m2_vdsat > $m2_vdsat_max
      set m2_vdsat_max = "$&m2_vdsat"
    end
    if copy_vdsat > $copy_vdsat_max
      set copy_vdsat_max = "$&copy_vdsat"
    end
    if vg > $vgn_max
      set vgn_max = "$&vg"
    end
    if vg < $vgn_min
      set vgn_min = "$&vg"
    end
    if vx > $vx_max
      set vx_max = "$&vx"
    end
    if vx < $vx_min
      set vx_min = "$&vx"
    end
    set ic_c{$code}_v{$vinput} = "$&im2"
    if $vinput = 0.6
      set idac_c{$code} = "$&idac"
    end
    if $code = 32
      if $vinput = 0.6
        let vbp_op = v(vbp)
        let supply_op = -(i(Vdd) + i(Vddd))*1e6
        set vx_c32_v06 = "$&vx"
        set vgn_c32_v06 = "$&vg"
        set vbp_c32_v06 = "$&vbp_op"
        set supply_c32_v06_ua = "$&supply_op"
      end
    end
  end
end

* Report the control current and the DAC
echo "ic_c0_v03_ua = $ic_c0_v0.3"
echo "ic_c0_v06_ua = $ic_c0_v0.6"
echo "ic_c0_v09_ua = $ic_c0_v0.9"
echo "ic_c32_v03_ua = $ic_c32_v0.3"
echo "ic_c32_v06_ua = $ic_c32_v0.6"
echo "ic_c32_v09_ua = $ic_c32_v0.9"
echo "ic_c63_v03_ua = $ic_c63_v0.3"
echo "ic_c63_v06_ua = $ic_c63_v0.6"
echo "ic_c63_v09_ua = $ic_c63_v0.9"
let low_end_ratio = $ic_c0_v0.3/$ic_c32_v0.6
let swing_ratio = ($ic_c32_v0.9 - $ic_c32_v0.3)/$ic_c32_v0.6
let i0_ua = $idac_c0
let lsb_na = ($idac_c63 - $idac_c0)/63*1000
echo "low_end_ratio = $&low_end_ratio"
echo "swing_ratio = $&swing_ratio"
echo "i0_ua = $&i0_ua"
echo "lsb_na = $&lsb_na"
echo "vx_c32_v06 = $vx_c32_v06"
echo "vgn_c32_v06 = $vgn_c32_v06"
echo "vbp_c32_v06 = $vbp_c32_v06"
echo "supply_c32_v06_ua = $supply_c32_v06_ua"
echo "vx_min = $vx_min"
echo "vx_max = $vx_max"
echo "vgn_min = $vgn_min"
echo "vgn_max = $vgn_max"
echo "m2_vdsat_max = $m2_vdsat_max"
echo "copy_vdsat_max = $copy_vdsat_max"

* Report the worst saturation margins over the nine points
echo "m1_margin_mv = $m1_worst"
echo "m2_margin_mv = $m2_worst"
echo "sink_margin_mv = $sink_worst"
echo "copy_margin_mv = $copy_worst"
echo "m3_sink_margin_mv = $sink3_worst"
echo "m6_margin_mv = $m6_worst"
echo "i0_margin_mv = $i0_worst"
echo "unit_margin_mv = $unit_worst"
echo "turnaround_margin_mv = $turn_worst"
echo "divider_margin_mv = $div_worst"

* Step every code at mid-scale input
alter Vin dc = 0.6
set currents = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit0 = ($code % 2)*$vdd_value
  let bit1 = (floor($code/2) % 2)*$vdd_value
  let bit2 = (floor($code/4) % 2)*$vdd_value
  let bit3 = (floor($code/8) % 2)*$vdd_value
  let bit4 = (floor($code/16) % 2)*$vdd_value
  let bit5 = (floor($code/32) % 2)*$vdd_value
  alter Vb0 dc = $&bit0
  alter Vb1 dc = $&bit1
  alter Vb2 dc = $&bit2
  alter Vb3 dc = $&bit3
  alter Vb4 dc = $&bit4
  alter Vb5 dc = $&bit5
  op
  let idac_now = i(Vdac)*1e9
  set currents = ( $currents $&idac_now )
end
echo "code sweep done"
let idac_code = vector(64)
let index = 0
foreach value $currents
  let idac_code[index] = $value
  let index = index + 1
end
let steps = idac_code[1,63] - idac_code[0,62]
let lsb_fit = (idac_code[63] - idac_code[0])/63
let step_min_lsb = vecmin(steps)/lsb_fit
let step_max_lsb = vecmax(steps)/lsb_fit
let carry_step_lsb = steps[31]/lsb_fit
echo "carry_step_lsb = $&carry_step_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
.endc
.end
