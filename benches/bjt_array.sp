* BJT array delta VBE at equal emitter currents

xdut e1 e2 0 bjt_array

* equal currents into Q1 and the eight joined Q2 units
ie1 0 e1 100n
ie2 0 e2 100n

* kT/q ln 8 at the simulated temperature
bideal ideal 0 v = 8.617333262e-5 * (temper + 273.15) * ln(8)

.control
op
let dvbe = v(e1) - v(e2)
let ratio = dvbe / v(ideal)
let dvbe_mv = dvbe * 1000
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ratio = $&ratio"
.endc
.end
