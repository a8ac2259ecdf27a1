cunsc_tg on-resistance over the signal range
* switch on, 10 uA through
X1 a b on onb vdd 0 cunsc_tg
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Vonb onb 0 0
Vb b 0 {vdd/2}
Ia 0 a 10u
.control
set num_threads=1
op
let vlo = v(vdd)/2 - 0.9
let vhi = v(vdd)/2 + 0.9
* sweep over AGND +- 0.9 V
dc Vb $&vlo $&vhi 0.02
let r = (v(a) - v(b)) / 10u / 1000
let rmax = vecmax(r)
echo "ron_max_kohm = $&rmax"
.endc
.end
