* cr_loop: step response of the variant's bias loops, 1 uA into dr, jr and m
.include cells/ind_q8.spice
.include cells/lna_cr_core.spice
.include cells/lna_cr.spice
* a step into m moves it by less than 100 uV, about 2e-4 of its level, so reltol is tightened
.options reltol=1e-6
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna_cr

* steps 3 us apart
* xb_dr and xb_jr as the extracted core names them
Idr 0 xdut.xc.xb_dr PWL(0 0 3u 0 3.005u 1u)
Ijr 0 xdut.xc.xb_jr PWL(0 0 6u 0 6.005u 1u)
Im  0 xdut.m        PWL(0 0 9u 0 9.005u 1u)
.save v(xdut.xc.vb1) v(xdut.xc.vb2) v(xdut.m)

.control
tran 1n 12u
let w_vb1 = v(xdut.xc.vb1)
let w_vb2 = v(xdut.xc.vb2)
let w_vm = v(xdut.m)

* a node that moves less than this on a step does not follow it, and its ratio is noise
let follow_min = 10e-6
let loop_overshoot_pct = 0
let loop_void = 0
let t_step = 3e-6

foreach st dr jr m
  let step_worst = -1
  let a0 = t_step - 0.5e-6
  let a1 = t_step + 2.5e-6
  let a2 = t_step + 3e-6
  foreach nd vb1 vb2 vm
    meas tran v0 avg w_$nd from=$&a0 to=$&t_step
    meas tran v1 avg w_$nd from=$&a1 to=$&a2
    let step_uv = (v1 - v0)*1e6
    echo "step_{$st}_{$nd}_uv = $&step_uv"
    if abs(v1 - v0) < follow_min
      echo "cr_loop: $nd moves $&step_uv uV on the step into $st, too little to follow it: no overshoot taken"
    else
      let y = (w_$nd - v0)/(v1 - v0)
      meas tran y_pk max y from=$&t_step to=$&a2
      let ovs = 100*max(y_pk - 1, 0)
      echo "overshoot_{$st}_{$nd}_pct = $&ovs"
      if ovs > step_worst
        let step_worst = ovs
      end
    end
  end
  if step_worst < 0
    echo "cr_loop: no node follows the step into $st, overshoot_{$st}_pct not printed"
    let loop_void = 1
  else
    echo "overshoot_{$st}_pct = $&step_worst"
    if step_worst > loop_overshoot_pct
      let loop_overshoot_pct = step_worst
    end
  end
  let t_step = t_step + 3e-6
end

if loop_void = 0
  echo "loop_overshoot_pct = $&loop_overshoot_pct"
else
  echo "cr_loop: loop_overshoot_pct not printed (see above)"
end
.endc
.end
