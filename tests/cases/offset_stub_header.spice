* stand-in corner header for the offset bench's tests
.option seed=1
.temp 27
.param vdd=1.8
.param vref=0.5
.param vpd=1.0
.param fclk=16000000.0

* bench photodiode junction
.subckt sky130_fd_pr__diode_pd2nw_05v5 anode cathode area=1 perim=1 rs_int=1
Rleak anode cathode 1g
.ends sky130_fd_pr__diode_pd2nw_05v5
