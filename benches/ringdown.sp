* ringdown: ringing after a current pulse into g1, d1, g2 and d2
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
Ipg1 0 xdut.xc.g1 dc 0 pulse(0 100u 5n 20p 20p 1n 1)
Ipd1 0 xdut.d1    dc 0 pulse(0 100u 30n 20p 20p 1n 1)
Ipg2 0 xdut.xc.g2 dc 0 pulse(0 100u 55n 20p 20p 1n 1)
Ipd2 0 xdut.d2    dc 0 pulse(0 100u 80n 20p 20p 1n 1)
.control
save rfout xdut.xc.g1 xdut.d1 xdut.xc.g2 xdut.d2
let dt = 1/(64*2.44e9)
tran $&dt 105n 0 $&dt
let ring_decay = 0
let ring_void = 0
* pulse starts in ns
let t_p = vector(4)
let t_p[0] = 5
let t_p[1] = 30
let t_p[2] = 55
let t_p[3] = 80
let k = 0
foreach nd g1 d1 g2 d2
  if k = 0
    let dv = deriv(v(xdut.xc.g1))
  end
  if k = 1
    let dv = deriv(v(xdut.d1))
  end
  if k = 2
    let dv = deriv(v(xdut.xc.g2))
  end
  if k = 3
    let dv = deriv(v(xdut.d2))
  end
  let a1 = t_p[k]*1e-9 + 1.04e-9
  let a2 = a1 + 2e-9
  let b2 = a1 + 20e-9
  let b1 = b2 - 2e-9
  let out_first = 0
  let out_last = -1
  let node_first = 0
  let node_last = -1
  meas tran out_first pp v(rfout) from=$&a1 to=$&a2
  meas tran out_last pp v(rfout) from=$&b1 to=$&b2
  meas tran node_first pp dv from=$&a1 to=$&a2
  meas tran node_last pp dv from=$&b1 to=$&b2
  if out_first < 1e-6
    echo "ringdown: pulse into $nd: V(rfout) swings less than 1 uV in the first window, the pulse reached no node of the amplifier, or the transient failed"
    let ring_void = 1
  end
  if node_first < 1e3
    echo "ringdown: pulse into $nd: the node's derivative swings less than 1 V/us in the first window, the pulse reached no node of the amplifier, or the transient failed"
    let ring_void = 1
  end
  if out_last < 0
    echo "ringdown: pulse into $nd: the last window was not measured"
    let ring_void = 1
  end
  if node_last < 0
    echo "ringdown: pulse into $nd: the last window was not measured"
    let ring_void = 1
  end
  if ring_void = 0
    let r_out = out_last/out_first
    let r_node = node_last/node_first
    echo "ring_out_$nd = $&r_out"
    echo "ring_node_$nd = $&r_node"
    if r_out > ring_decay
      let ring_decay = r_out
    end
    if r_node > ring_decay
      let ring_decay = r_node
    end
  end
  let k = k + 1
end
if ring_void = 0
  echo "ring_decay = $&ring_decay"
else
  echo "ringdown: ring_decay not printed: a window was not measured or a pulse found no node (see above)"
end
.endc
.end
