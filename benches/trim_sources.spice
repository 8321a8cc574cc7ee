* trim bits t0 to t4 from the parameter code
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
