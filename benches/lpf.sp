* Loop filter testbench

.param vinit=0 f0=0 f1=0 rhold=1e12 vset=0.85

* supply and force bits
vdd vdd 0 {vdd}
vf0 f0src 0 pulse(0 {f0*vdd} 100n 100p 100p 20u 40u)
vf1 f1src 0 pulse(0 {f1*vdd} 100n 100p 100p 20u 40u)
rf0 f0src force0 2k
rf1 f1src force1 2k

xdut vctrl vtune force0 force1 vdd 0 lpf

* oscillator input, about 30 fF of gate
xvco_in 0 vtune 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump stand-in: ac current, and a dc hold that is opened for the transients
iac 0 vctrl dc 0 ac 1
vhold hold 0 {vset}
rhold hold vctrl {rhold}

.ic v(vctrl)={vinit*vdd} v(xdut.nc1)={vinit*vdd} v(vtune)={vinit*vdd}
.options method=gear

.control
set num_threads=1

* transimpedance to vtune, force off
alterparam rhold=1e9
reset
ac dec 20 10k 100meg
wrdata lpf_ac.txt v(vtune)

* off leakage across the control window
alterparam rhold=1
foreach level 0.5 0.85 1.2
  alterparam vset=$level
  reset
  op
  wrdata lpf_leak_{$level}.txt i(vhold)
end

* force each tap from ground and from the supply
alterparam rhold=1e12
alterparam vset=0.85
foreach tap 1 2 3
  if $tap = 1
    alterparam f0=1
    alterparam f1=0
  end
  if $tap = 2
    alterparam f0=0
    alterparam f1=1
  end
  if $tap = 3
    alterparam f0=1
    alterparam f1=1
  end
  foreach start 0 1
    alterparam vinit=$start
    reset
    tran 1n 3u
    wrdata lpf_tran_{$tap}_{$start}.txt v(force0) v(force1) v(vctrl) v(xdut.nc1) v(xdut.tap{$tap}) v(vdd)
  end
end
.endc

.end
