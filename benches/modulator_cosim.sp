* modulator_cosim: mash11 RTL in d_cosim, stimulus.txt in, outputs.vcd out (ngspice -D stop_time=T)

* clock, reset and both input channels from the stimulus file
astimulus [clk rst x0_7 x0_6 x0_5 x0_4 x0_3 x0_2 x0_1 x0_0 x1_7 x1_6 x1_5 x1_4 x1_3 x1_2 x1_1 x1_0]
+ stimulus
.model stimulus d_source(input_file="stimulus.txt")

* The port lists follow the Verilator header (clk, rst, x0, x1 in, y0, y1, therm out), each bus MSB
* first, because the shim maps ports by position. therm[k-1] is D_k.
adut [clk rst x0_7 x0_6 x0_5 x0_4 x0_3 x0_2 x0_1 x0_0 x1_7 x1_6 x1_5 x1_4 x1_3 x1_2 x1_1 x1_0]
+ [y0_5 y0_4 y0_3 y0_2 y0_1 y0_0 y1_5 y1_4 y1_3 y1_2 y1_1 y1_0
+  d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1] mash11
.model mash11 d_cosim simulation="./mash11.so" delay=1n

.control
set num_threads=1
if $?stop_time = 0
  echo "error: the stop time is not set (ngspice -D stop_time=T)"
  quit 1
end
tran 1n $stop_time
eprvcd clk rst y0_5 y0_4 y0_3 y0_2 y0_1 y0_0 y1_5 y1_4 y1_3 y1_2 y1_1 y1_0
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 > outputs.vcd
.endc
.end
