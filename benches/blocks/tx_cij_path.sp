CIJ path check: mode detector, CIJ clock and 2:1 stage with PWL line data
* pattern A 00101110110101011001101101011101
* pattern B 00011010110110100100001010100011

.param vdd=1.2
.param code=9
vdd VDD 0 {vdd}
vss VSS 0 0

* bench clocks through 50 ohm, I rising at 1 ns + k ns
vi IS 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
vq QS 0 pulse(0 {vdd} 1.25n 30p 30p 470p 1n)
vqb QBS 0 pulse({vdd} 0 1.25n 30p 30p 470p 1n)
ri IS I 50
rq QS Q 50
rqb QBS QB 50
cwq Q VSS 10f      ; wire and the 8:2 retiming flops
cwqb QB VSS 10f    ; wire and the 8:2 retiming flops

* line data as from the 8:2 stage, changing 850 ps after I rises, through 1 kohm
vae AES 0 pwl(0 0 2.830n 0 2.870n {vdd} 6.830n {vdd} 6.870n 0 9.830n 0 9.870n {vdd} 10.830n {vdd} 10.870n 0 11.830n 0 11.870n {vdd} 13.830n {vdd} 13.870n 0 15.830n 0 15.870n {vdd} 16.830n {vdd} 16.870n 0)
vao AOS 0 pwl(0 0 3.830n 0 3.870n {vdd} 4.830n {vdd} 4.870n 0 5.830n 0 5.870n {vdd} 9.830n {vdd} 9.870n 0 10.830n 0 10.870n {vdd} 11.830n {vdd} 11.870n 0 12.830n 0 12.870n {vdd})
vbe BES 0 pwl(0 0 3.830n 0 3.870n {vdd} 6.830n {vdd} 6.870n 0 7.830n 0 7.870n {vdd} 9.830n {vdd} 9.870n 0 12.830n 0 12.870n {vdd} 15.830n {vdd} 15.870n 0 16.830n 0 16.870n {vdd})
vbo BOS 0 pwl(0 0 2.830n 0 2.870n {vdd} 3.830n {vdd} 3.870n 0 5.830n 0 5.870n {vdd} 7.830n {vdd} 7.870n 0 9.830n 0 9.870n {vdd} 10.830n {vdd} 10.870n 0 16.830n 0 16.870n {vdd})
rae AES AE 1k
rao AOS AO 1k
rbe BES BE 1k
rbo BOS BO 1k
cwae AE VSS 5f     ; wire
cwao AO VSS 5f     ; wire
cwbe BE VSS 5f     ; wire
cwbo BO VSS 5f     ; wire

* thermometer code, static
vc0 DCS0 0 {code > 0 ? vdd : 0}
vc1 DCS1 0 {code > 1 ? vdd : 0}
vc2 DCS2 0 {code > 2 ? vdd : 0}
vc3 DCS3 0 {code > 3 ? vdd : 0}
vc4 DCS4 0 {code > 4 ? vdd : 0}
vc5 DCS5 0 {code > 5 ? vdd : 0}
vc6 DCS6 0 {code > 6 ? vdd : 0}
vc7 DCS7 0 {code > 7 ? vdd : 0}
vc8 DCS8 0 {code > 8 ? vdd : 0}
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
xser AE AO Q QB CLKT CLKTB DOUT VDD VSS tx_serializer_2to1
cpre DOUT VSS 20f  ; predriver input and wire

.control
set num_threads=1
compose sent values 0 0 1 0 1 1 1 0 1 1 0 1 0 1 0 1 1 0 0 1 1 0 1 1 0 1 0 1 1 1 0 1
compose mode values 3 1 1 2 1 1 1 0 0 1 0 0 1 2 2 2 1 2 1 1 1 1 0 1 2 2 2 2 1 1 2 1
let nbits = length(sent)
let base = 330

foreach code 0 9
  alterparam code=$code
  reset
  tran 5p 21n 0 20p
  meas tran vsup find v(VDD) at=1n
  let half = vsup / 2

  * DOUT edge delay from the slot start, by mode. Code 0 takes edges from 230 to 750 ps into the
  * slot: the earliest edge of any corner comes 265 ps after its slot start. At code 9 the odd edges
  * of the drawn block reach 840 ps at slow, and the previous slot's odd edge 340 ps into this
  * one, so later codes search from 100 ps before code 0's mean even edge to 420 ps after it.
  let missing = 0
  let sum = vector(3) * 0
  let cnt = vector(3) * 0
  let dmin = 1e6
  let dmax = -1e6
  let j = 2
  while j < nbits
    let change = abs(sent[j] - sent[j - 1])
    if change > 0.5
      let k = floor(j / 2)
      let p = j - 2 * k
      let t0 = 1e-9 * (1 + k + 3 + 0.5 * p)
      let tw = t0 + 1e-12 * (base - 100)
      let tend = t0 + 1e-12 * (base + 420)
      let te = -1
      meas tran te when v(DOUT)=$&half cross=1 td=$&tw
      if te > tend
        let te = -1
      end
      let d = (te - t0) * 1e12
      let mj = mode[j]
      if te > 0
        echo "code $code edge at bit $&j, mode $&mj, $&d ps after the slot start"
        let sum[mj] = sum[mj] + d
        let cnt[mj] = cnt[mj] + 1
        if d < dmin
          let dmin = d
        end
        if d > dmax
          let dmax = d
        end
      else
        echo "code $code edge at bit $&j, mode $&mj, missing"
        let missing = missing + 1
      end
    end
    let j = j + 1
  end
  if $code = 0
    let base = sum[0] / cnt[0]
  end

  * bits: serial bit j = 2k + p leaves on the CLKT edge of cycle k + 3, and is read in the middle
  * of the window that every mode leaves open, which moves with the code and the corner
  let at = 0.25e-9 + 0.5e-12 * (dmin + dmax)
  let window = 0.5e-9 - 1e-12 * (dmax - dmin)
  let pass = 0
  let seen = 0
  let j = 2
  while j < nbits
    let k = floor(j / 2)
    let p = j - 2 * k
    let ts = 1e-9 * (1 + k + 3 + 0.5 * p) + at
    meas tran vb find v(DOUT) at=$&ts
    let bit = vb gt half
    if bit = sent[j]
      let pass = pass + 1
    end
    let seen = seen + 1
    let j = j + 1
  end
  let read_at = at * 1e12
  let open_window = window * 1e12
  echo "bits_sent_code{$code} = $&seen"
  echo "bits_passed_code{$code} = $&pass"
  echo "read_at_code{$code}_ps = $&read_at"
  echo "open_window_code{$code}_ps = $&open_window"

  let de = sum[0] / cnt[0]
  let ds = sum[1] / cnt[1]
  let dodd = sum[2] / cnt[2]
  echo "dout_even_code{$code}_ps = $&de"
  echo "dout_static_code{$code}_ps = $&ds"
  echo "dout_odd_code{$code}_ps = $&dodd"
  echo "dout_edges_missing_code{$code} = $&missing"
end
rusage time
.endc
.end
