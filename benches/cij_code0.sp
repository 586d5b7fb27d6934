CIJ clock alone: even-to-odd CLKT edge spread at code 0
* modes by cycle (rising, falling slot): 0 to 2 SS, 3 EE, 4 SO, 5 OS, then SS

.param vdd=1.2
vdd VDD 0 {vdd}
vss VSS 0 0

* bench I, 1 GHz through 50 ohm, I rising at 1 ns + m ns for CLKT cycle m
vi IS 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
ri IS I 50

* code 0
vcode DCS 0 0
rc0 DCS DC0 1k
rc1 DCS DC1 1k
rc2 DCS DC2 1k
rc3 DCS DC3 1k
rc4 DCS DC4 1k
rc5 DCS DC5 1k
rc6 DCS DC6 1k
rc7 DCS DC7 1k
rc8 DCS DC8 1k

* one-hot modes (even, static, odd) through 1 kohm. The rising-slot mode of cycle m changes at
* m - 0.18 ns and the falling-slot mode at m + 0.32 ns, about half a clock from the tap edges
* that capture them at every corner.
vme0 ME0S 0 pwl(0 0 2.8n 0 2.84n {vdd} 3.8n {vdd} 3.84n 0)
vme1 ME1S 0 pwl(0 {vdd} 2.8n {vdd} 2.84n 0 3.8n 0 3.84n {vdd} 4.8n {vdd} 4.84n 0 5.8n 0 5.84n {vdd})
vme2 ME2S 0 pwl(0 0 4.8n 0 4.84n {vdd} 5.8n {vdd} 5.84n 0)
vmo0 MO0S 0 pwl(0 0 3.3n 0 3.34n {vdd} 4.3n {vdd} 4.34n 0)
vmo1 MO1S 0 pwl(0 {vdd} 3.3n {vdd} 3.34n 0 5.3n 0 5.34n {vdd})
vmo2 MO2S 0 pwl(0 0 4.3n 0 4.34n {vdd} 5.3n {vdd} 5.34n 0)
rme0 ME0S ME0 1k
rme1 ME1S ME1 1k
rme2 ME2S ME2 1k
rmo0 MO0S MO0 1k
rmo1 MO1S MO1 1k
rmo2 MO2S MO2 1k
cwme0 ME0 VSS 3f   ; wire
cwme1 ME1 VSS 3f   ; wire
cwme2 ME2 VSS 3f   ; wire
cwmo0 MO0 VSS 3f   ; wire
cwmo1 MO1 VSS 3f   ; wire
cwmo2 MO2 VSS 3f   ; wire

xclk I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB VDD VSS tx_cij_clock
cwck CLKT VSS 5f   ; wire to the 2:1 stage
cwckb CLKTB VSS 5f ; wire to the 2:1 stage

.control
set num_threads=1

* At most 10 ps a step: with 20 ps the slow corner read 1.25 ps, against 0.27 ps at 2 ps a step.
tran 5p 6.8n 0 10p
meas tran vsup find v(VDD) at=1n
let half = vsup / 2

* Every edge has a measure of its own name. A failed measure leaves its name undefined, so the
* arithmetic below stops the run instead of reading a value left from an earlier edge.
meas tran ti_even_r when v(I)=$&half rise=1 td=3.9n
meas tran ti_even_f when v(I)=$&half fall=1 td=$&ti_even_r
meas tran ti_odd_f when v(I)=$&half fall=1 td=4.9n
meas tran ti_odd_r when v(I)=$&half rise=1 td=5.9n
meas tran tc_even_r when v(CLKT)=$&half rise=1 td=$&ti_even_r
meas tran tc_even_f when v(CLKT)=$&half fall=1 td=$&ti_even_f
meas tran tc_odd_f when v(CLKT)=$&half fall=1 td=$&ti_odd_f
meas tran tc_odd_r when v(CLKT)=$&half rise=1 td=$&ti_odd_r

* CLKT delays from I
let even_r = (tc_even_r - ti_even_r) * 1e12
let even_f = (tc_even_f - ti_even_f) * 1e12
let odd_r = (tc_odd_r - ti_odd_r) * 1e12
let odd_f = (tc_odd_f - ti_odd_f) * 1e12
echo "CLKT delay from I, ps (rise fall): even $&even_r $&even_f odd $&odd_r $&odd_f"

* spread, worse edge
let spread_r = odd_r - even_r
let spread_f = odd_f - even_f
let worst = abs(spread_r)
if abs(spread_f) > worst
  let worst = abs(spread_f)
end
echo "spread_code0_ps = $&worst"
rusage time trantime traniter tranpoints
.endc
.end
