NELTA trim wiring: core thresholds under a fixed pattern of trim codes
.include converter.inc

* INPUT
* Two samples a slice, just below and just above the window in which its moved threshold must lie,
* in rising order. The driver puts the source here.
Rsource source vin 50

* RUN
* 4 edges of settling, 62 samples, one more edge for the last capture. Solver options as in
* the converter records.
.control
set num_threads=1
option klu
option trtol=3
option bypass=1
save v(xcore.vbn) v(xcore.vbp) v(xcore.trp_p) v(xcore.trm_p) v(xcore.trp_n) v(xcore.trm_n)
save v(source) v(clk) t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
tran 20p 335n 0 100p
wrdata wiring.txt v(source) v(clk) t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* BIAS AT THE FIRST SAMPLE
* as in the converter records
meas tran first_vbn avg v(xcore.vbn) from=22.5n to=27.5n
meas tran first_vbp avg v(xcore.vbp) from=22.5n to=27.5n
meas tran first_trp_p avg v(xcore.trp_p) from=22.5n to=27.5n
meas tran first_trm_p avg v(xcore.trm_p) from=22.5n to=27.5n
meas tran first_trp_n avg v(xcore.trp_n) from=22.5n to=27.5n
meas tran first_trm_n avg v(xcore.trm_n) from=22.5n to=27.5n
.endc
.end
