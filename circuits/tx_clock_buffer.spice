* tx_clock_buffer: bench I/Q to four CMOS phases

.subckt tx_clock_buffer I_IN Q_IN I IB Q QB VDD VSS

* I input stage
XMIN1 ia1 I_IN VSS VSS sg13_lv_nmos w=1.05u l=0.13u as=0.3045p ad=0.3045p ps=2.68u pd=2.68u   ; input seen through 50 ohm
XMIP1 ia1 I_IN VDD VDD sg13_lv_pmos w=2.1u l=0.13u as=0.609p ad=0.609p ps=4.78u pd=4.78u   ; 2x n: mid-rail trip

* I split, true leg
XMIN2 itr2 ia1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   ; fanout 3
XMIP2 itr2 ia1 VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* I split, pass-gate leg matched to one inverter
XMIN2P ia1 VDD icp2 VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   ; wider than split inverter: equal leg delay
XMIP2P ia1 VSS icp2 VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u

* I split latch
XMIN2X itr2 icp2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; weak: aligns split without fighting
XMIP2X itr2 icp2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIN2Y icp2 itr2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIP2Y icp2 itr2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* I predrivers
XMIN3A icp3 itr2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; fanout 4 into the wide drivers
XMIP3A icp3 itr2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMIN3B itr3 icp2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMIP3B itr3 icp2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMIN3X icp3 itr3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u   ; predriver latch
XMIP3X icp3 itr3 VDD VDD sg13_lv_pmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u
XMIN3Y itr3 icp3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XMIP3Y itr3 icp3 VDD VDD sg13_lv_pmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u

* I drivers
XMIN4A I icp3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u   ; drives about 200 fF, the delay block's loaded stages most of it
XMIP4A I icp3 VDD VDD sg13_lv_pmos w=33.6u l=0.13u ng=8 as=7.224p ad=6.384p ps=45.44u pd=36.64u   ; 2.1x n: equal rise and fall crossing
XMIN4B IB itr3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u
XMIP4B IB itr3 VDD VDD sg13_lv_pmos w=33.6u l=0.13u ng=8 as=7.224p ad=6.384p ps=45.44u pd=36.64u
XMIN4X I IB VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   ; output latch pulls crossings together
XMIP4X I IB VDD VDD sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMIN4Y IB I VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMIP4Y IB I VDD VDD sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* Q input stage
XMQN1 qa1 Q_IN VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u ; as I path
XMQP1 qa1 Q_IN VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

* Q split
XMQN2 qtr2 qa1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMQP2 qtr2 qa1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMQN2P qa1 VDD qcp2 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMQP2P qa1 VSS qcp2 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMQN2X qtr2 qcp2 VSS VSS sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u
XMQP2X qtr2 qcp2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMQN2Y qcp2 qtr2 VSS VSS sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u
XMQP2Y qcp2 qtr2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u

* Q predrivers
XMQN3A qcp3 qtr2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMQP3A qcp3 qtr2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMQN3B qtr3 qcp2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMQP3B qtr3 qcp2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMQN3X qcp3 qtr3 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMQP3X qcp3 qtr3 VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XMQN3Y qtr3 qcp3 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMQP3Y qtr3 qcp3 VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

* Q drivers
XMQN4A Q qcp3 VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u   ; about 60 fF: 8:2 tree, mode detector, 2:1 retiming, clock driver
XMQP4A Q qcp3 VDD VDD sg13_lv_pmos w=10.5u l=0.13u as=3.045p ad=3.045p ps=21.58u pd=21.58u
XMQN4B QB qtr3 VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMQP4B QB qtr3 VDD VDD sg13_lv_pmos w=10.5u l=0.13u as=3.045p ad=3.045p ps=21.58u pd=21.58u
XMQN4X Q QB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMQP4X Q QB VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMQN4Y QB Q VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMQP4Y QB Q VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* dummy on IB
* IB carries three inverters of the delay block's loaded-stage size, so I and IB see the same load.
* Their output is loaded too, so it swings about as slowly as the CLKD nodes and the Miller
* charge on IB matches the one on I.
XMDN DUMI IB VSS VSS sg13_lv_nmos w=26.1u l=0.13u ng=6 as=5.829p ad=4.959p ps=37.48u pd=28.38u
XMDP DUMI IB VDD VDD sg13_lv_pmos w=61.2u l=0.13u ng=12 as=12.65p ad=11.63p ps=76.36u pd=65.76u
XMDLN VSS DUMI VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u
XMDLP VDD DUMI VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=8.6p ad=7.6p ps=53.44u pd=43.04u

* wire
C1 itr2 VSS 1f
C2 icp2 VSS 1f
C3 icp3 VSS 2f
C4 itr3 VSS 2f
C5 qtr2 VSS 1f
C6 qcp2 VSS 1f
C7 qcp3 VSS 2f
C8 qtr3 VSS 2f

.ends tx_clock_buffer
