probe deck
V1 a 0 {vdd}
R1 a 0 1k
.control
set num_threads=1
op
let x = v(a)
echo "gain = $&x"
.endc
.end
