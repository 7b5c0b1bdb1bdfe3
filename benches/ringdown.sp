* ringdown: the ringing after a current pulse into g1, d1, g2 and d2 decays (DR-10)
*
* No input: source and load are 50 ohm resistors. From the settled operating point (no uic), a 1 ns,
* 100 uA current pulse (20 ps edges) goes into each inner node in turn, 25 ns apart: g1 at 5 ns, d1
* at 30 ns, g2 at 55 ns, d2 at 80 ns. For each pulse, with t_e its end, two windows are compared:
* the first 2 ns after the pulse [t_e, t_e + 2 ns] and the last 2 ns of a 20 ns observation
* [t_e + 18 ns, t_e + 20 ns]; the next pulse comes 4 ns after that.
*
* Envelope: peak-to-peak in each window, which no settled (DC) value enters.
* - At rfout (AC coupled by CD2) the peak-to-peak of V(rfout) itself.
* - At the pulsed node, the peak-to-peak of its time derivative: the pulse's charge (100 fC) moves
*   the mean of g1 and g2 by tens of mV, which returns through R_b (40 kohm) with a time constant
*   near 100 ns, a tail that is no ringing but whose own peak-to-peak in the last window was a
*   quarter of the first window's at g2 on the first cut; its derivative is nearly constant over
*   2 ns, while a ringing at 2.44 GHz keeps its full swing in the derivative.
* Each ratio is last window over first window; ring_decay is the largest of the eight. A tank of
* Q = 8 at 2.44 GHz decays by exp(-pi*2.44e9*18e-9/8) = 3e-8 between the two windows, so a decaying
* circuit reads far below the row's 0.1 and a sustained oscillation near 1 or above (stand-in
* networks of 2.44 GHz tanks in place of the amplifier read 3.5e-8 at Q = 8, 0.25 at Q = 100 and 1.0
* lossless). A pulse whose first window shows less than 1 uV at rfout or 1 V/us at its node reached
* no node of the amplifier (a renamed net becomes a new, unconnected node) or its transient failed,
* as did a last window left unmeasured: the deck then says so and prints no ring_decay.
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
* pulse start times in ns, and the node each pulse drives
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
