* FVF loop gain by double injection
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/fdsm_gm.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Iref iref 0 1u

* Input behind the 10 kOhm source
Vin src 0 0.6
Rsrc src vin 10k

* Code bits through kit buffers
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Xbuf0 d0 b0 vdd 0 sg13g2_buf_1
Xbuf1 d1 b1 vdd 0 sg13g2_buf_1
Xbuf2 d2 b2 vdd 0 sg13g2_buf_1
Xbuf3 d3 b3 vdd 0 sg13g2_buf_1
Xbuf4 d4 b4 vdd 0 sg13g2_buf_1
Xbuf5 d5 b5 vdd 0 sg13g2_buf_1

* Transconductor in its two halves, loop opened between M1's drain and the VGN net
Xfol vin ix vgn_drive vbp vdd 0 fdsm_gm_follower
Vinj vgn vgn_drive dc 0 ac 1
Iinj 0 vgn_drive dc 0 ac 0
Xshunt ix vgn 0 fdsm_gm_shunt
Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac

* Ring and droop copies on VGN, six shared units with drains near 0.35 V
Vcopy cd 0 0.35
XL1 cd vgn 0 fdsm_gm_unit
XL2 cd vgn 0 fdsm_gm_unit
XL3 cd vgn 0 fdsm_gm_unit
XL4 cd vgn 0 fdsm_gm_unit
XL5 cd vgn 0 fdsm_gm_unit
XL6 cd vgn 0 fdsm_gm_unit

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
.nodeset v(vbp)={vdd-0.75} v(iref)={vdd-0.75} v(ix)=0.57 v(vgn)=0.31 v(vgn_drive)=0.31

.control
set num_threads=1
save v(vgn) v(vgn_drive) i(Vinj) v(vdd)
set margin_worst = 1e3
set gain_worst = 1e3

* Find the supply for the code bits
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"

* Codes 0 and 63, inputs 0.3 and 0.9 V
foreach code 0 63
  set high = 0
  if $code = 63
    set high = $vdd_value
  end
  alter Vb0 dc = $high
  alter Vb1 dc = $high
  alter Vb2 dc = $high
  alter Vb3 dc = $high
  alter Vb4 dc = $high
  alter Vb5 dc = $high
  foreach vinput 0.3 0.9
    alter Vin dc = $vinput

    * Inject voltage, then current
    alter Vinj acmag=1
    alter Iinj acmag=0
    ac dec 20 0.1 100meg
    let va = v(vgn_drive)
    let vb = v(vgn)
    set voltage_plot = $curplot
    alter Vinj acmag=0
    alter Iinj acmag=1
    ac dec 20 0.1 100meg
    let ib = -i(Vinj)

    * Combine both into the loop gain
    let tv = -{$voltage_plot}.va/{$voltage_plot}.vb
    let ti = -(ib - 1)/ib
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    meas ac ugf_hz when loop_db=0 fall=1
    meas ac phase_at_ugf find loop_ph at=ugf_hz
    let margin = 180 + phase_at_ugf
    let gain = loop_db[0]
    let ugf_khz = ugf_hz/1000
    echo "code $code vin $vinput: loop_gain_db $&gain ugf_khz $&ugf_khz phase_margin_deg $&margin"
    set pm_c{$code}_v{$vinput} = "$&margin"
    set ugf_c{$code}_v{$vinput} = "$&ugf_khz"
    if margin < $margin_worst
      set margin_worst = "$&margin"
    end
    if gain < $gain_worst
      set gain_worst = "$&gain"
    end
  end
end

* Report each point and the worst
echo "pm_c0_v03_deg = $pm_c0_v0.3"
echo "pm_c0_v09_deg = $pm_c0_v0.9"
echo "pm_c63_v03_deg = $pm_c63_v0.3"
echo "pm_c63_v09_deg = $pm_c63_v0.9"
echo "ugf_c0_v03_khz = $ugf_c0_v0.3"
echo "ugf_c63_v09_khz = $ugf_c63_v0.9"
echo "loop_gain_min_db = $gain_worst"
echo "phase_margin_deg = $margin_worst"
.endc
.end
