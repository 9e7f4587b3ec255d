Bench photodiode junction alone

.lib benches/dev/ota_corners.sp tt
.param vdd=1.8
.temp 27

* Junction from IN (anode) to VPD (cathode), as in the bench harness
* rs_int is given in ohm um2 (24 ohm here). The kit's default is scaled for an area in m2,
* so with the area in um2 it leaves picoohms in series and ngspice loses the current.
Vin in 0 dc 0.5 ac 1
Vvpd vpd 0 1.0
Xjunction in vpd sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20 rs_int=600

* Second copy fed with the 10 uA overload current
Iover vpd over 10u
Xover over vpd sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20 rs_int=600

.control
set num_threads=1

* forward at 0.7 V and IN at 10 uA
alter vin dc=1.7
op
let forward = -i(vin)*1e6
echo "forward_ua = $&forward"
echo "in_at_10ua_v = $&v(over)"

* reverse leakage at 0.5 V, 27 and 85 C
alter vin dc=0.5
op
let leakage27 = i(vin)*1e12
echo "leakage_27c_pa = $&leakage27"
set temp=85
op
let leakage85 = i(vin)*1e12
echo "leakage_85c_pa = $&leakage85"
set temp=27

* capacitance at 0.5 V reverse, from the admittance at 1 MHz
ac lin 1 1e6 1e6
let capacitance = -imag(i(vin))/(2*pi*1e6)*1e15
echo "capacitance_ff = $&capacitance"

* forward curve
dc vin 1.5 1.8 0.025
let current = -i(vin)*1e6
print v(in) current
.endc
.end
