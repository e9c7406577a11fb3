pass device dropout at 250 uA with the gate pulled to ground

vdd vdd 0 {vdd}
vng ngsrc 0 0
rng ngsrc ng 100k
iload vreg 0 250u

xdut vdd ng vreg 0 pass

.control
set num_threads=1
op
let dropout = v(vdd) - v(vreg)
echo "dropout_v = $&dropout"
.endc

.end
