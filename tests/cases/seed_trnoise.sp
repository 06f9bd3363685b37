* seed_trnoise: one trnoise source (1 mV, 20 ps) into 1 kohm,
* with the seed as signoff sets it; tests/test_noise_crosscheck.py runs it twice
.option seed=1
v1 a 0 dc 0 trnoise(1m 20p 0 0)
r1 a 0 1k
.control
tran 20p 2n
let x = v(a)[10]
let y = v(a)[30]
echo "draw_10 = $&x"
echo "draw_30 = $&y"
.endc
.end
