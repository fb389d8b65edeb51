* Oscillator buffer bench
.option method=trap

* supplies, ring and buffer apart for power
vring_supply vdd_ring 0 {vdd}
vbuf_supply vdd_buf 0 {vdd}
vbias_supply vdd_bias 0 {vdd}

* bias block, with its unused outputs loaded as at their consumers
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd_bias 0 bias
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode as at the pump
xload_wd ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode as at the window detector
xload_icp icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode as at the pump
xload_iwd iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode as at the window detector
cw_ib_vco ib_vco 0 10f

* static controls through a source resistance
ven en_src 0 {vdd}
ren en_src en 2k
vsettle settle_src 0 0
rsettle settle_src settle 2k
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
rband0 band0_src band0 2k
rband1 band1_src band1 2k
rband2 band2_src band2 2k
rband3 band3_src band3 2k

* fine code 64
vfine0 fine0_src 0 0
rfine0 fine0_src fine0 2k
vfine1 fine1_src 0 0
rfine1 fine1_src fine1 2k
vfine2 fine2_src 0 0
rfine2 fine2_src fine2 2k
vfine3 fine3_src 0 0
rfine3 fine3_src fine3 2k
vfine4 fine4_src 0 0
rfine4 fine4_src fine4 2k
vfine5 fine5_src 0 0
rfine5 fine5_src fine5 2k
vfine6 fine6_src 0 {vdd}
rfine6 fine6_src fine6 2k

* control voltage behind the filter output impedance
vtune_src tune_src 0 0.85
rtune tune_src vtune 20k
ctune vtune 0 0.3p

xvco vtune ib_vco en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd_ring 0 vco
xbuf outp outn clk_div clk_out vdd_buf 0 vcobuf

* divider clock input as a gate load, and the output load
xload_p load_out clk_div vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 10 fF with xload_n
xload_n load_out clk_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; TSPC clock input
cload_wire clk_div 0 5f
cload_out clk_out 0 200f

* half-supply reference for edge timing only
rmid_top vdd_buf mid 100k
rmid_bottom mid 0 100k

* kick the ring off its balanced point
.ic v(xvco.a2)=0 v(xvco.b2)={vdd}

.control
set num_threads=1
let supply = @vring_supply[dc]
* frequency bounds live in variables because vectors stay in the plot that made them
set f_lower = 400e6
set f_upper = 2.5e9

* lower end of the judged duty range in vcobuf_post.py
set f_judged_low = 600e6
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  alter vband0 dc = supply * (code - 2 * floor(code / 2))
  alter vband1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vband2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vband3 dc = supply * floor(code / 8)
  foreach tune 0.50 0.85 1.20
    set f_read = -1
    alter vtune_src dc = $tune
    * stop time from a lower bound, step from an upper bound on the frequency
    let tstop = 16 / $f_lower + 1e-9
    let tmax = 1 / (50 * $f_upper)
    tran $&tmax $&tstop 0 $&tmax
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(clk_out)=v(mid) rise=5
    meas tran t_last when v(clk_out)=v(mid) rise=13

    * retry once with twice the time when the estimate was too fast
    if t_last <= t_first or t_first <= 0
      let tstop_long = 32 / $f_lower + 2e-9
      tran $&tmax $&tstop_long 0 $&tmax
      let t_first = -1
      let t_last = -1
      meas tran t_first when v(clk_out)=v(mid) rise=5
      meas tran t_last when v(clk_out)=v(mid) rise=13
    end

    if t_last > t_first and t_first > 0
      let fall_first = -1
      let fall_last = -1
      let buf_amps = 1
      meas tran fall_first when v(clk_out)=v(mid) fall=1 td=$&t_first
      meas tran fall_last when v(clk_out)=v(mid) fall=1 td=$&t_last
      meas tran buf_amps avg i(vbuf_supply) from=t_first to=t_last
      let period = (t_last - t_first) / 8
      let freq = 1 / period
      let duty = ((fall_first - t_first) + (fall_last - t_last)) / (2 * period)
      let buf_w = -buf_amps * supply
      if fall_first > t_first and fall_last > t_last
        echo "duty $band $tune $&freq $&duty $&buf_w"
        set f_read = "$&freq"
      else
        echo "duty $band $tune failed"
      end
      if $tune = 0.50
        let f_high = 1.35 * freq
        set f_lower = "$&freq"
        set f_upper = "$&f_high"
        set f_next = "$&freq"
      end
    else
      echo "duty $band $tune failed"
    end
  end
  let f_low = 0.8 * $f_next
  set f_lower = "$&f_low"
  set f_upper = "$f_next"

  * end the sweep below the judged range, since every later band is slower
  * Points above the range are still read, because each point's reading depends on the transient before it.
  if $f_read > 0 and $f_read < $f_judged_low
    echo "stop after band $band below the judged range"
    break
  end
end
.endc
.end
