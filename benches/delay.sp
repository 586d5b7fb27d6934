CIJ delay bench: mode detector, delay block, select flops and 3:1 mux, codes 0 to 9 in one run
* line A 0000001010101010101010110100101010101010101010101010101010101010101010101101001010
* line B 0000001001001001001001001100011010010010010010010010010010010010010010010011000110
* modes  -SSSSSEESOOSEESOOSEESOOSOSESSOSEEESOOSEESOOSEESOOSEESOOSEESOOSEESOOSEESOOSOSESSOSE

.param vdd=1.2
vdd VDD 0 {vdd}
vss VSS 0 0

* bench I, Q and QB, 1 GHz through 50 ohm, I rising at 1 ns + m ns for CLKT cycle m
vi IS 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vq QS 0 pulse(0 {vdd} 1.25n 50p 50p 450p 1n)
vqb QBS 0 pulse({vdd} 0 1.25n 50p 50p 450p 1n)
ri IS I 50
rq QS Q 50
rqb QBS QB 50
cwq Q VSS 10f      ; wire and the 8:2 retiming flops
cwqb QB VSS 10f    ; wire and the 8:2 retiming flops

* line A and line B half-rate data as from the 8:2 stage, 100 ps after QB rises, through 1 kohm.
* The word sent on CLKT cycle m is on the pins from m - 1.15 ns. Each code holds three cycles
* (modes EE SO OS by rising and falling slot), and codes 2 and 9 then run four cycles with the
* mode changing on every slot but one (OS ES SO SE).
vae AES 0 pwl(0 0 1.83n 0 1.87n {vdd} 10.83n {vdd} 10.87n 0 12.83n 0 12.87n {vdd} 35.83n {vdd} 35.87n 0
+ 37.83n 0 37.87n {vdd})
vao AOS 0 pwl(0 0 9.83n 0 9.87n {vdd} 11.83n {vdd} 11.87n 0 34.83n 0 34.87n {vdd} 36.83n {vdd} 36.87n 0)
vbe BES 0 pwl(0 0 1.83n 0 1.87n {vdd} 2.83n {vdd} 2.87n 0 4.83n 0 4.87n {vdd} 5.83n {vdd} 5.87n 0
+ 7.83n 0 7.87n {vdd} 8.83n {vdd} 8.87n 0 10.83n 0 10.87n {vdd} 11.83n {vdd} 11.87n 0 13.83n 0 13.87n {vdd}
+ 15.83n {vdd} 15.87n 0 17.83n 0 17.87n {vdd} 18.83n {vdd} 18.87n 0 20.83n 0 20.87n {vdd} 21.83n {vdd} 21.87n 0
+ 23.83n 0 23.87n {vdd} 24.83n {vdd} 24.87n 0 26.83n 0 26.87n {vdd} 27.83n {vdd} 27.87n 0 29.83n 0 29.87n {vdd}
+ 30.83n {vdd} 30.87n 0 32.83n 0 32.87n {vdd} 33.83n {vdd} 33.87n 0 35.83n 0 35.87n {vdd} 36.83n {vdd} 36.87n 0
+ 38.83n 0 38.87n {vdd})
vbo BOS 0 pwl(0 0 2.83n 0 2.87n {vdd} 3.83n {vdd} 3.87n 0 5.83n 0 5.87n {vdd} 6.83n {vdd} 6.87n 0
+ 8.83n 0 8.87n {vdd} 9.83n {vdd} 9.87n 0 10.83n 0 10.87n {vdd} 11.83n {vdd} 11.87n 0 12.83n 0 12.87n {vdd}
+ 13.83n {vdd} 13.87n 0 15.83n 0 15.87n {vdd} 16.83n {vdd} 16.87n 0 18.83n 0 18.87n {vdd} 19.83n {vdd} 19.87n 0
+ 21.83n 0 21.87n {vdd} 22.83n {vdd} 22.87n 0 24.83n 0 24.87n {vdd} 25.83n {vdd} 25.87n 0 27.83n 0 27.87n {vdd}
+ 28.83n {vdd} 28.87n 0 30.83n 0 30.87n {vdd} 31.83n {vdd} 31.87n 0 33.83n 0 33.87n {vdd} 34.83n {vdd} 34.87n 0
+ 35.83n 0 35.87n {vdd} 36.83n {vdd} 36.87n 0 37.83n 0 37.87n {vdd} 38.83n {vdd} 38.87n 0)
rae AES AE 1k
rao AOS AO 1k
rbe BES BE 1k
rbo BOS BO 1k
cwae AE VSS 5f     ; wire
cwao AO VSS 5f     ; wire
cwbe BE VSS 5f     ; wire
cwbo BO VSS 5f     ; wire

* thermometer code through 1 kohm, one step at 0.75 ns after the I rise that ends each code.
* Only the static and odd copies carry switched units, and the last slot of every code is
* static or even, so the step never touches an edge that is measured.
vc0 DCS0 0 pwl(0 0 6.73n 0 6.77n {vdd})
vc1 DCS1 0 pwl(0 0 9.73n 0 9.77n {vdd})
vc2 DCS2 0 pwl(0 0 16.73n 0 16.77n {vdd})
vc3 DCS3 0 pwl(0 0 19.73n 0 19.77n {vdd})
vc4 DCS4 0 pwl(0 0 22.73n 0 22.77n {vdd})
vc5 DCS5 0 pwl(0 0 25.73n 0 25.77n {vdd})
vc6 DCS6 0 pwl(0 0 28.73n 0 28.77n {vdd})
vc7 DCS7 0 pwl(0 0 31.73n 0 31.77n {vdd})
vc8 DCS8 0 pwl(0 0 34.73n 0 34.77n {vdd})
rc0 DCS0 DC0 1k
rc1 DCS1 DC1 1k
rc2 DCS2 DC2 1k
rc3 DCS3 DC3 1k
rc4 DCS4 DC4 1k
rc5 DCS5 DC5 1k
rc6 DCS6 DC6 1k
rc7 DCS7 DC7 1k
rc8 DCS8 DC8 1k

xmode AE AO BE BO Q QB ME0 ME1 ME2 MO0 MO1 MO2 VDD VSS tx_mode_detector
xclk I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB VDD VSS tx_cij_clock
cwt CLKT VSS 5f    ; wire to the 2:1 stage, outside the drawn block
cwtb CLKTB VSS 5f  ; wire to the 2:1 stage, outside the drawn block

* CLKT and CLKTB load: the clock pins of the 2:1 stage, its local clock inverter and the gates of
* its two output pass gates. The rest of that stage never loads CLKT, so it is left out to keep
* the deck short.
xlck CKLB CLKT VDD VSS sg13g2_inv_1
cwck CKLB VSS 7f   ; next inverter, the even latch's clock pin and wire
xlen VSS CLKT VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlop VDD CLKT VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xlep VDD CLKTB VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xlon VSS CLKTB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

.control
set num_threads=1

* A mismatch sample sets code0_only and runs the first 8 ns alone, which hold every edge of the
* code-0 spread. Its steps up to there are those of the whole run, so the spread comes out the same.
if $?code0_only
  tran 5p 8n 0 20p
  let ncode = 1
else
  tran 5p 42.3n 0 20p
  let ncode = 10
end
meas tran vsup find v(VDD) at=1n
let half = vsup / 2

* first CLKT cycle of each code
compose start values 3 6 9 16 19 22 25 28 31 34
let even_r = vector(10) * 0
let even_f = vector(10) * 0
let stat_r = vector(10) * 0
let stat_f = vector(10) * 0
let odd_r = vector(10) * 0
let odd_f = vector(10) * 0

* held modes: cycle m0 even on both edges, m0+1 static then odd, m0+2 odd then static
let c = 0
while c < ncode
  let m0 = start[c]
  let k = 0
  while k < 3
    let tw = (m0 + k + 1) * 1e-9 - 0.1e-9
    meas tran tir when v(I)=$&half rise=1 td=$&tw
    meas tran tif when v(I)=$&half fall=1 td=$&tir
    meas tran tcr when v(CLKT)=$&half rise=1 td=$&tir
    meas tran tcf when v(CLKT)=$&half fall=1 td=$&tif
    let dr = (tcr - tir) * 1e12
    let df = (tcf - tif) * 1e12
    if k = 0
      let even_r[c] = dr
      let even_f[c] = df
    end
    if k = 1
      let stat_r[c] = dr
      let odd_f[c] = df
    end
    if k = 2
      let odd_r[c] = dr
      let stat_f[c] = df
    end
    let k = k + 1
  end
  let a1 = even_r[c]
  let a2 = even_f[c]
  let a3 = stat_r[c]
  let a4 = stat_f[c]
  let a5 = odd_r[c]
  let a6 = odd_f[c]
  echo "code $&c CLKT delay from I, ps (rise fall): even $&a1 $&a2 static $&a3 $&a4 odd $&a5 $&a6"
  let c = c + 1
end

* spreads
let sr = odd_r[0] - even_r[0]
let sf = odd_f[0] - even_f[0]
let worst = abs(sr)
if abs(sf) > worst
  let worst = abs(sf)
end
echo "spread_code0_ps = $&worst"

* the code-0 stretch ends here
if $?code0_only
  rusage time trantime traniter tranpoints
  quit
end

let ins = even_r[0]
if even_f[0] > ins
  let ins = even_f[0]
end
echo "insertion_ps = $&ins"
foreach code 1 2 3 4 5 6 7 8 9
  let sr = odd_r[$code] - even_r[$code]
  let sf = odd_f[$code] - even_f[$code]
  let worst = sr
  if sf < worst
    let worst = sf
  end
  echo "spread_code{$code}_ps = $&worst"
end

* CLKT duty at code 0, from the even cycle's high phase and the low phase after it
meas tran dr0 when v(CLKT)=$&half rise=1 td=3.9n
meas tran df0 when v(CLKT)=$&half fall=1 td=$&dr0
meas tran dr1 when v(CLKT)=$&half rise=1 td=$&df0
let duty = 0.5e12 * abs((df0 - dr0) - (dr1 - df0))
echo "clkt_duty_error_ps = $&duty"

* least step over codes 0 to 9, rising and falling edges apart
let step_min = 1e6
let k = 1
while k < 10
  let dr = (odd_r[k] - even_r[k]) - (odd_r[k - 1] - even_r[k - 1])
  let df = (odd_f[k] - even_f[k]) - (odd_f[k - 1] - even_f[k - 1])
  if dr < step_min
    let step_min = dr
  end
  if df < step_min
    let step_min = df
  end
  let k = k + 1
end
echo "step_min_ps = $&step_min"

* code 9: rise against fall, static copy
let sr9 = odd_r[9] - even_r[9]
let sf9 = odd_f[9] - even_f[9]
let mism = 200 * abs(sr9 - sf9) / (sr9 + sf9)
echo "rise_fall_mismatch_pct = $&mism"
let pr = 100 * (stat_r[9] - even_r[9]) / sr9
let pf = 100 * (stat_f[9] - even_f[9]) / sf9
let pstat = pr
if abs(pf - 50) > abs(pr - 50)
  let pstat = pf
end
echo "spread_static_pct = $&pstat"

* select flop margins at their pins, from 50 % crossings: set-up is the time from the last
* change of any of the three mode lines to the capture edge, hold from the capture edge to the
* next change. The rising-slot flops take ME on TAPD rising, the falling-slot flops MO on TAPD
* falling. Captures in cycles 2 to 5 serve code 0, those in cycles 34 to 39 code 9.
let npts = length(time)
let t0 = time[0, npts - 2]
let t1 = time[1, npts - 2 + 1]
foreach line ME0 ME1 ME2 MO0 MO1 MO2
  let v0 = v($line)[0, npts - 2]
  let v1 = v($line)[1, npts - 1]
  let fl_{$line} = abs((v1 gt half) - (v0 gt half))
  let tc_{$line} = t0 + (half - v0) * (t1 - t0) / (v1 - v0 + 1 - fl_{$line})
end
compose mfirst values 2 34
compose mlast values 5 39
compose setup_min values 1 1
compose hold_min values 1 1
let j = 0
while j < 2
  let m = mfirst[j]
  while m le mlast[j]
    let tw = (m + 1) * 1e-9
    meas tran tcr when v(xclk.TAPD)=$&half rise=1 td=$&tw
    meas tran tcf when v(xclk.TAPD)=$&half fall=1 td=$&tcr
    let last = 0
    let next = 1
    foreach line ME0 ME1 ME2
      let b = fl_{$line} * (tc_{$line} lt tcr)
      let a = fl_{$line} * (tc_{$line} gt tcr)
      let before = vecmax(tc_{$line} * b)
      let after = vecmin(tc_{$line} * a + 1 - a)
      if before > last
        let last = before
      end
      if after < next
        let next = after
      end
    end
    if tcr - last < setup_min[j]
      let setup_min[j] = tcr - last
    end
    if next - tcr < hold_min[j]
      let hold_min[j] = next - tcr
    end
    let last = 0
    let next = 1
    foreach line MO0 MO1 MO2
      let b = fl_{$line} * (tc_{$line} lt tcf)
      let a = fl_{$line} * (tc_{$line} gt tcf)
      let before = vecmax(tc_{$line} * b)
      let after = vecmin(tc_{$line} * a + 1 - a)
      if before > last
        let last = before
      end
      if after < next
        let next = after
      end
    end
    if tcf - last < setup_min[j]
      let setup_min[j] = tcf - last
    end
    if next - tcf < hold_min[j]
      let hold_min[j] = next - tcf
    end
    let m = m + 1
  end
  let j = j + 1
end
let su0 = setup_min[0] * 1e12
let ho0 = hold_min[0] * 1e12
let su9 = setup_min[1] * 1e12
let ho9 = hold_min[1] * 1e12
echo "setup_margin_code0_ps = $&su0"
echo "hold_margin_code0_ps = $&ho0"
echo "setup_margin_code9_ps = $&su9"
echo "hold_margin_code9_ps = $&ho9"

* modes changing every slot but one, at code 2 (cycles 12 to 15) and code 9 (37 to 40). Each
* CLKT edge must sit on the copy of its own slot, within 30 % of the gap to the nearest other
* copy. The window from one cycle edge to the next, shifted by the even delay, holds exactly
* eight edges; two extra or missing crossings at 25, 50 or 75 % of the supply count as one wrong
* edge, so a runt is counted as well as a full glitch.
compose slotmode values 2 1 0 1 1 2 1 0
compose segcode values 2 9
compose segfirst values 12 37
let wrong = 0
let j = 0
while j < 2
  let c = segcode[j]
  let mf = segfirst[j]
  let tws = (mf + 1) * 1e-9 + 1e-12 * even_r[c] - 0.1e-9
  let twe = tws + 4e-9
  let inwin = (t0 gt tws) * (t0 lt twe)
  let extra = 0
  let level = 0.25
  while level < 0.8
    let above = v(CLKT) gt (level * vsup)
    let flips = abs(above[1, npts - 1] - above[0, npts - 2]) * inwin
    * rounded, because mean times length can miss the integer by a rounding error, which
    * counted as a wrong edge
    let nflip = floor(mean(flips) * length(flips) + 0.5)
    if abs(nflip - 8) > extra
      let extra = abs(nflip - 8)
    end
    let level = level + 0.25
  end
  let wrong = wrong + ceil(extra / 2)

  let gap = stat_r[c] - even_r[c]
  if odd_r[c] - stat_r[c] < gap
    let gap = odd_r[c] - stat_r[c]
  end
  let tol_r = 0.3 * gap
  let gap = stat_f[c] - even_f[c]
  if odd_f[c] - stat_f[c] < gap
    let gap = odd_f[c] - stat_f[c]
  end
  let tol_f = 0.3 * gap
  let slot = 0
  while slot < 8
    let m = mf + floor(slot / 2)
    let lowside = slot - 2 * floor(slot / 2)
    let tw = (m + 1 + 0.5 * lowside) * 1e-9 - 0.1e-9
    if lowside = 0
      meas tran ti when v(I)=$&half rise=1 td=$&tw
      meas tran tc when v(CLKT)=$&half rise=1 td=$&ti
      let d = (tc - ti) * 1e12
      let de = abs(d - even_r[c])
      let ds = abs(d - stat_r[c])
      let dn = abs(d - odd_r[c])
      let tol = tol_r
    else
      meas tran ti when v(I)=$&half fall=1 td=$&tw
      meas tran tc when v(CLKT)=$&half fall=1 td=$&ti
      let d = (tc - ti) * 1e12
      let de = abs(d - even_f[c])
      let ds = abs(d - stat_f[c])
      let dn = abs(d - odd_f[c])
      let tol = tol_f
    end
    let near = 0
    let dmin = de
    if ds < dmin
      let near = 1
      let dmin = ds
    end
    if dn < dmin
      let near = 2
      let dmin = dn
    end
    let want = slotmode[slot]
    if near ne want
      let wrong = wrong + 1
      echo "code $&c cycle $&m slot $&lowside: edge $&d ps on copy $&near, wanted $&want"
    else
      if dmin > tol
        let wrong = wrong + 1
        echo "code $&c cycle $&m slot $&lowside: edge $&d ps, $&dmin ps off its copy"
      end
    end
    let slot = slot + 1
  end
  let j = j + 1
end
echo "wrong_edges = $&wrong"

meas tran pwr_i avg i(vdd) from=37n to=41n
let power = -1e6 * pwr_i * vsup
echo "power_uw = $&power"
rusage time trantime traniter tranpoints
.endc
.end
