* RUN
* 4 edges of settling, 128 samples, one more edge for the last code at 662.5 ns, and the run
* ends 2.5 ns after it, as the trim-wiring run does. The encoder RTL runs afterwards in Icarus
* on T1 to T31 as they stand at each rising CLK crossing.
* trtol=3 with device bypass runs a record about 1.5 times faster than trtol=1, and gave the same
* 128 codes on the ramp and the sine at tt. The default trtol of 7 moved 7 sine codes, one by 2 LSB.
.control
set num_threads=1
option klu
option trtol=3
option bypass=1
save v(xcore.vbn) v(xcore.vbp) v(xcore.trp_p) v(xcore.trm_p) v(xcore.trp_n) v(xcore.trm_n)
save v(source) v(clk) t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdda#branch vrefp#branch vrefn#branch v(vdda) v(vrefp_source) v(vrefn_source)
tran 20p 665n 0 100p
wrdata converter.txt v(source) v(clk) t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* BIAS AT THE FIRST SAMPLE
* Means over the first sample's cycle, since the slices kick every line within a cycle. The
* driver compares them with the settled bias of the corner and fails the record when a loop
* has not reached it.
meas tran first_vbn avg v(xcore.vbn) from=22.5n to=27.5n
meas tran first_vbp avg v(xcore.vbp) from=22.5n to=27.5n
meas tran first_trp_p avg v(xcore.trp_p) from=22.5n to=27.5n
meas tran first_trm_p avg v(xcore.trm_p) from=22.5n to=27.5n
meas tran first_trp_n avg v(xcore.trp_n) from=22.5n to=27.5n
meas tran first_trm_n avg v(xcore.trm_n) from=22.5n to=27.5n

* ANALOG POWER
* Supply and both references, over the 128 sampling periods of the record.
let analog_power = -1000*(v(vdda)*i(vdda) + v(vrefp_source)*i(vrefp) + v(vrefn_source)*i(vrefn))
meas tran analog_power_mw avg analog_power from=22.5n to=662.5n
.endc
