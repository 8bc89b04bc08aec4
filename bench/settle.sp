Log pixel column, settling after a select change

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

* filter VLOAD at 10 Hz
Rfilter VDD VLOAD 1meg
Cfilter VLOAD 0 16n

* light the pixel and pocket
.subckt light pd s vdd iph=500p iac=0
Vsense pd ph 0
Iph ph 0 dc {iph} ac {iac}
Fpocket vdd s Vsense {pocket_share}
Dpocket s vdd hipla_pocket area={pocket_area} pj={pocket_perim}
.ends light

* Give op the final selects as dc levels, so that it reads the final level.
Vsel0 SEL0 0 0
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 dc 0 pwl(0 {vdd} 0.1u {vdd} 0.11u 0)
Vsel4 SEL4 0 dc {vdd} pwl(0 0 0.1u 0 0.11u {vdd})
Vsel5 SEL5 0 0
Vsel6 SEL6 0 0
Vsel7 SEL7 0 0

* start pixel 3 bright
Xlight0 xdut.pd0 xdut.x0.s VDD light iph=500p
Xlight1 xdut.pd1 xdut.x1.s VDD light iph=500p
Xlight2 xdut.pd2 xdut.x2.s VDD light iph=500p
Xlight3 xdut.pd3 xdut.x3.s VDD light iph=50n
Xlight4 xdut.pd4 xdut.x4.s VDD light iph=500p
Xlight5 xdut.pd5 xdut.x5.s VDD light iph=500p
Xlight6 xdut.pd6 xdut.x6.s VDD light iph=500p
Xlight7 xdut.pd7 xdut.x7.s VDD light iph=500p
Dpocket_top xdut.sdt VDD hipla_pocket area={pocket_area} pj={pocket_perim}
Dpocket_bottom xdut.sdb VDD hipla_pocket area={pocket_area} pj={pocket_perim}

xdut VDD 0 VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
let settle = vector(2)
let run = 0
let attempt = 0

* Stop any transient at 2500 points, far above a normal run, so that a collapsed step fails.
set points_max = 2500
stop after $points_max

* run both directions
repeat 2
  * swap the currents
  if run = 1
    alter i.xlight3.iph dc = 500e-12
    alter i.xlight4.iph dc = 50e-9
  end

  * read the final level
  op
  let final = v(col)
  set final = "$&final"

  * Run the long window with the coarse step unless the short one settles in its
  * first half, so that a slow tail cannot pass at the short window's end.
  let settle[run] = -1
  let attempt = 0
  while attempt < 2
    if attempt = 0
      set window = 30e-6
      tran 20n 30.1u 0 50n
    else
      set window = 150e-6
      tran 20n 150.1u 0 500n
    end

    * find the last miss
    let points = length(time)
    let reached = time[points - 1]
    let miss = abs(v(col) - $final)
    let settled = miss[points - 1] lt 2m

    * refuse a stopped transient
    if reached lt $window + 0.1e-6 - 1e-9
      echo "settle: the transient stopped at $points_max time points, $&reached s, in run $&run"
      let attempt = 2
    else
      if settled
        meas tran last_miss when miss = 2m cross=last
        let taken = (last_miss - 0.1u) * 1e6
        if attempt = 1
          let settle[run] = taken
        else
          if taken le $window * 1e6 / 2
            let settle[run] = taken
            let attempt = 1
          end
        end
      else
        if attempt = 1
          echo "settle: the column is still more than 2 mV off at the end of run $&run"
        end
      end
      let attempt = attempt + 1
    end
  end
  let run = run + 1
end

* report the worse direction
let t_settle = vecmax(settle)
let t_down = settle[0]
let t_up = settle[1]
if vecmin(settle) ge 0
  echo "t_settle = $&t_settle"
  echo "t_to_dim = $&t_down"
  echo "t_to_bright = $&t_up"
end
.endc
.end
