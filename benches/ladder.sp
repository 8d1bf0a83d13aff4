nelta reference ladder tap errors
.include ../spice/nelta_ladder.spice

* REFERENCES THROUGH 1 OHM
Vrefp refp_src 0 1.2
Rrefp refp_src refp 1
Vrefn refn_src 0 0.4
Rrefn refn_src refn 1

Xdut refp refn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 nelta_ladder

.control
set num_threads=1
op

* TAP ERRORS FROM 0.4 V + k x 25 mV
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let error_mv = (v(t$k) - 0.4 - $k*0.025)*1000
  let error_mv = floor(error_mv*1e5 + 0.5)/1e5
  echo "tap_error_mv = $&error_mv"
end

let ladder_ua = -i(vrefp)*1e6
echo "ladder_ua = $&ladder_ua"
.endc

.end
