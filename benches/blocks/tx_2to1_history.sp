2:1 stage history check: pad edges after a new or a held bit of the same parity, code 0
* bits by slot: 1 0 1 0 1 0 | 0 0 1 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 0 1 0 0 1 1 0

.param vdd=1.2
vdd vdd 0 {vdd}

* I_IN and Q_IN as in the delay deck: smooth 30 ps (20-80 %) clocks through 50 ohm, I_IN rising
* at 0.5 ns + k ns, so slot k is launched by the I_IN edge at 0.5 ns + k UI
bii iin 0 v={vdd/4}*(1+tanh((time-2.5e-10)/2e-11))*(1+tanh(7.365419*sin(6.283185307e+09*(time-5e-10)))/0.999999199)
bqi qin 0 v={vdd/4}*(1+tanh((time-5e-10)/2e-11))*(1+tanh(7.365419*sin(6.283185307e+09*(time-7.5e-10)))/0.999999199)
rii iin I_IN 50
rqi qin Q_IN 50

* DE and DO through 1 kohm, 80 ps ramps. Both bits of slots k and k+1 (k even) change together,
* 1.45 ns before the I_IN edge of slot k, midway between the QB edges that retime them.
vde sde 0 pwl(0 {vdd} 2010p {vdd} 2090p 0 3010p 0 3090p {vdd} 5010p {vdd} 5090p 0 6010p 0 6090p {vdd}
+ 8010p {vdd} 8090p 0 10010p 0 10090p {vdd} 11010p {vdd} 11090p 0 13010p 0 13090p {vdd} 14010p {vdd} 14090p 0)
vdo sdo 0 pwl(0 0 5010p 0 5090p {vdd} 6010p {vdd} 6090p 0 7010p 0 7090p {vdd} 10010p {vdd} 10090p 0
+ 11010p 0 11090p {vdd} 12010p {vdd} 12090p 0 13010p 0 13090p {vdd})
rde sde DE 1k
rdo sdo DO 1k

* code 0 and static slot modes, held
vlow low 0 0
vhigh high 0 {vdd}
rlow low DCL 1k
rme high MEH 1k
rmo high MOH 1k

xbuf I_IN Q_IN I IB Q QB vdd 0 tx_clock_buffer
xcij I DCL DCL DCL DCL DCL DCL DCL DCL DCL DCL MEH DCL DCL MOH DCL CLKT CLKTB vdd 0 tx_cij_clock
cwt CLKT 0 5f      ; wire to the 2:1 stage, outside the drawn block
cwtb CLKTB 0 5f    ; wire to the 2:1 stage, outside the drawn block
x21 DE DO Q QB CLKT CLKTB DOUT vdd 0 tx_serializer_2to1
xpod DOUT PAD vdd 0 tx_pod_driver
xesd PAD vdd 0 pad_esd
cpad PAD 0 147.235f    ; pad and package, as pad_shunt
rline PAD vdd 50
cwi I 0 10f
cwib IB 0 10f

.control
set num_threads=1
compose bits values 1 0 1 0 1 0 0 0 1 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 0 1 0 0 1 1 0
let first = 8
let nbits = length(bits)
tran 5p 17.2n 0 20p

meas tran vsup find v(vdd) at=1n
let half = vsup / 2
meas tran pad_max max v(pad) from=3.5n to=17.2n
meas tran pad_min min v(pad) from=3.5n to=17.2n
let pad_mid = (pad_max + pad_min) / 2

* Every transition from slot 8 on, by kind 4 parity + 2 bit + new, where a new bit differs from
* the bit two slots back, the one the same latch held. The slot's CLKT edge is the first one of
* its parity's direction from 300 ps after its I_IN edge (buffer and code-0 insertion take 470 to
* 900 ps over the corners), and the first pad crossing after it must go the right way within a UI.
let sum = vector(8) * 0
let cnt = vector(8) * 0
let even_margin = 1e6
let odd_margin = 1e6
let missing = 0
let j = first
while j < nbits
  let change = abs(bits[j] - bits[j - 1])
  if change > 0.5
    let p = j - 2 * floor(j / 2)
    let b = bits[j]
    let fresh = abs(bits[j] - bits[j - 2])
    let kind = 4 * p + 2 * b + fresh
    let tl = 0.5e-9 * (1 + j)
    let tw = tl + 0.3e-9
    let tc = -1
    if p = 0
      meas tran tc when v(clkt)=$&half rise=1 td=$&tw
    else
      meas tran tc when v(clkt)=$&half fall=1 td=$&tw
    end
    let tp = -1
    if tc > 0
      meas tran tp when v(pad)=$&pad_mid cross=1 td=$&tc
    end
    let good = 0
    if tp > 0
      let after = tp + 30e-12
      meas tran vafter find v(pad) at=$&after
      let side = vafter gt pad_mid
      if tp < tc + 0.5e-9
        if side = b
          let good = 1
        end
      end
    end
    if good = 1
      let d = (tp - tl) * 1e12
      let sum[kind] = sum[kind] + d
      let cnt[kind] = cnt[kind] + 1
      echo "slot $&j, case $&kind, pad edge $&d ps after its I_IN edge"
    else
      echo "slot $&j, case $&kind, pad edge missing"
      let missing = missing + 1
    end

    * a new bit: its latch output against the CLKT edge that sends it
    if fresh > 0.5
      let tq = -1
      let start = tc - 0.9e-9
      if p = 0
        meas tran tq when v(x21.le)=$&half cross=1 td=$&start
      else
        meas tran tq when v(x21.lo2)=$&half cross=1 td=$&start
      end
      if tq > 0
        let m = (tc - tq) * 1e12
        echo "slot $&j, latch output $&m ps ahead of CLKT"
        if p = 0
          if m < even_margin
            let even_margin = m
          end
        else
          if m < odd_margin
            let odd_margin = m
          end
        end
      else
        echo "slot $&j, latch output missing"
        let missing = missing + 1
      end
    end
  end
  let j = j + 1
end

echo "edges_missing = $&missing"
if missing = 0
  let worst = 0
  let k = 0
  foreach name even_fall even_rise odd_fall odd_rise
    let held_delay = sum[k] / cnt[k]
    let new_delay = sum[k + 1] / cnt[k + 1]
    let late = new_delay - held_delay
    if abs(late) > worst
      let worst = abs(late)
    end
    echo "{$name}_held_ps = $&held_delay"
    echo "{$name}_new_ps = $&new_delay"
    echo "{$name}_late_ps = $&late"
    let k = k + 2
  end
  echo "history_late_worst_ps = $&worst"
  echo "even_latch_margin_ps = $&even_margin"
  echo "odd_latch_margin_ps = $&odd_margin"
end
rusage time
.endc
.end
