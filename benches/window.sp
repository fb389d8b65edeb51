* Window detector testbench
.param tw=5n lead=1 bit0=1 bit1=0 t0=10n
.param tclr={t0+tw+20.34n}

* power the block through its own sense source
vsupply vdd 0 {vdd}
vground vss 0 0
vsense vdd vdd_window 0

* bias the block, with the unused outputs in diode loads like their consumers'
xbias vdd ib_vco ib_cp ib_wd icp_ref iwd_ref vdd vss bias
xlvco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a consumer's diode
xlcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a consumer's diode
xlicp icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a consumer's diode

* drive up and dn as the PFD does, one alone for tw then both for 300 ps
vup up_source 0 pulse(0 {vdd} {t0+(1-lead)*tw} 80p 80p {0.22n+lead*tw} 1)
rup up_source up 2k
vdn dn_source 0 pulse(0 {vdd} {t0+lead*tw} 80p 80p {0.22n+(1-lead)*tw} 1)
rdn dn_source dn 2k

* clear at start-up and 20 ns after the pulse, as the feedback domain would
vclr clr_source 0 pwl(0 0 1n 0 1.08n {vdd} 4n {vdd} 4.08n 0 {tclr} 0 {tclr+80p} {vdd} {tclr+20n} {vdd} {tclr+20.08n} 0)
rclr clr_source late_clr 2k

* set the bound code
vwd0 wd0_source 0 {bit0*vdd}
rwd0 wd0_source wd0 2k
vwd1 wd1_source 0 {bit1*vdd}
rwd1 wd1_source wd1 2k

xdut up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd_window vss window

* load late with the synchroniser input (the D inverter of a dfrtp_1)
xsyncn sync late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the cell
xsyncp sync late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the cell

* estimated wire loads
cw_up up vss 4f
cw_dn dn vss 4f
cw_late late vss 4f
cw_sync sync vss 1f
cw_late_clr late_clr vss 2f
cw_iwd_ref iwd_ref vss 10f
cw_ib_wd ib_wd vss 10f

.control
set num_threads=1

* bound codes from code_first up to code_end; benches/window.py runs two ranges side by side
let code_first = 0
let code_end = 4

* declare results and loop state
compose nominal values 2.5e-9 5e-9 7.5e-9 10e-9
compose bound values 0 0 0 0
let vdd_level = 0
let level = -1
let held = -1
let cleared = -1
let low = 0
let high = 0
let middle = 0
let tstop = 0
let step = 0
let code = code_first
let bit = 0
let sign = 0
let trial = 0
let scale = 0
let missed = 0
let false_sets = 0
let clear_failures = 0
let missed_nominal = 0
let skew = 0
let skew_max = 0
let bound_first = 0
let power = -1
let failures = 0

* read the supply level
op
let vdd_level = v(vdd)
destroy all

* bisect each code and sign, with late sampled just before the clear
* A bound outside 0.5 to 1.8 times nominal is counted as a failed run.
while code < code_end
  let bit = code % 2
  alterparam bit0 = $&bit
  let bit = floor(code / 2)
  alterparam bit1 = $&bit
  let sign = 0
  while sign < 2
    alterparam lead = $&sign
    let low = 0.5 * nominal[code]
    let high = 1.8 * nominal[code]
    let step = 0
    while step < 9
      let middle = (low + high) / 2
      alterparam tw = $&middle
      reset
      let tstop = 10e-9 + middle + 20.3e-9
      let level = -1
      tran 20p $&tstop
      let level = v(late)[length(time) - 1]
      destroy all
      if level < -0.5
        let failures = failures + 1
      end
      if level > vdd_level / 2
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    if high < 0.51 * nominal[code]
      let failures = failures + 1
    end
    if low > 1.79 * nominal[code]
      let failures = failures + 1
    end
    if sign eq 0
      let bound_first = (low + high) / 2
    else
      let skew = abs((low + high) / 2 - bound_first)
      if skew > skew_max
        let skew_max = skew
      end
      let bound[code] = ((low + high) / 2 + bound_first) / 2
    end
    let sign = sign + 1
  end
  let code = code + 1
end

* try 0.9 and 1.1 times the measured bound, then 1.1 times the nominal one, both signs
* The nominal bound is tried at 1.1 times only, because the clear is judged on every such case.
let code = code_first
while code < code_end
  let bit = code % 2
  alterparam bit0 = $&bit
  let bit = floor(code / 2)
  alterparam bit1 = $&bit
  let trial = 0
  while trial < 6
    let sign = trial % 2
    let scale = 0.9
    if trial > 1
      let scale = 1.1
    end
    if trial < 4
      let middle = scale * bound[code]
    else
      let middle = scale * nominal[code]
    end
    alterparam lead = $&sign
    alterparam tw = $&middle
    reset
    let tstop = 10e-9 + middle + 20.34e-9 + 23e-9
    let held = -1
    let cleared = -1
    tran 20p $&tstop
    let window = (time gt 10e-9 + middle + 2.5e-9) * (time lt 10e-9 + middle + 20.3e-9)
    let held = vecmin(v(late) + (1 - window) * 10)
    let cleared = v(late)[length(time) - 1]
    if code eq 1
      if trial eq 3
        linearize i(vsense)
        let power = 1e6 * vdd_level * mean(i(vsense))
      end
    end
    destroy all
    if held < -0.5
      let failures = failures + 1
    end
    if scale > 1
      if held < vdd_level / 2
        if trial < 4
          let missed = missed + 1
        else
          let missed_nominal = missed_nominal + 1
        end
      end
      if cleared > vdd_level / 2
        let clear_failures = clear_failures + 1
      end
    else
      if held > vdd_level / 2
        let false_sets = false_sets + 1
      end
    end
    let trial = trial + 1
  end
  let code = code + 1
end

* report, with a failed run counted against both rows
let missed = missed + failures
let false_sets = false_sets + failures
let b0 = bound[0] * 1e9
let b1 = bound[1] * 1e9
let b2 = bound[2] * 1e9
let b3 = bound[3] * 1e9
let skew_ps = skew_max * 1e12
echo "bound0_ns = $&b0"
echo "bound1_ns = $&b1"
echo "bound2_ns = $&b2"
echo "bound3_ns = $&b3"
echo "bound_skew_ps = $&skew_ps"
echo "missed = $&missed"
echo "false_sets = $&false_sets"
echo "clear_failures = $&clear_failures"
echo "missed_nominal = $&missed_nominal"
echo "failed_runs = $&failures"
echo "power_uw = $&power"
.endc
.end
