capacitor array ratios and summing-node coupling, wiring included

* NETS
* Every net is held at 0 V, and one bottom-plate net at a time carries 1 V of AC.
* A capacitor is read as the current into its integrator's summing node and t together,
* because t sits on the summing node in the transfer phase and its coupling joins Ck there.
* The two sources stand at the same potential, so the sum of their currents is that of one
* source driving both. The coupling of a switched bottom plate is read on each summing node alone.
vsum1 sum1 0 0 ac 0
vt1 t1 0 0 ac 0
vv1 v1 0 0 ac 0
vout out 0 0 ac 0
vbin bin 0 0 ac 0
vb12 b12 0 0 ac 0
vbd1 bd1 0 0 ac 0
vsum2 sum2 0 0 ac 0
vt2 t2 0 0 ac 0
vv2 v2 0 0 ac 0
vb21 b21 0 0 ac 0
vb23 b23 0 0 ac 0
vsum3 sum3 0 0 ac 0
vt3 t3 0 0 ac 0
vb32 b32 0 0 ac 0
vbd3 bd3 0 0 ac 0
vvss vss 0 0 ac 0
xdut sum1 t1 v1 out bin b12 bd1 sum2 t2 v2 b21 b23 sum3 t3 b32 bd3 vss caparray

.control
* INTEGRATOR 1
alter vv1 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum1) + i(vt1)))/(2*pi*1k)
echo "capacitance ck1 $&c"
let c = abs(imag(i(vsum3) + i(vt3)))/(2*pi*1k)
echo "capacitance cx31 $&c"
alter vv1 acmag = 0

alter vout acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum1) + i(vt1)))/(2*pi*1k)
echo "capacitance cx13 $&c"
let c = abs(imag(i(vsum3) + i(vt3)))/(2*pi*1k)
echo "capacitance ck3 $&c"
alter vout acmag = 0

alter vbin acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum1) + i(vt1)))/(2*pi*1k)
echo "capacitance cin $&c"
let c = abs(imag(i(vsum1)))/(2*pi*1k)
echo "coupling sum1 bin $&c"
let c = abs(imag(i(vsum2)))/(2*pi*1k)
echo "coupling sum2 bin $&c"
let c = abs(imag(i(vsum3)))/(2*pi*1k)
echo "coupling sum3 bin $&c"
alter vbin acmag = 0

alter vb12 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum1) + i(vt1)))/(2*pi*1k)
echo "capacitance c12 $&c"
let c = abs(imag(i(vsum1)))/(2*pi*1k)
echo "coupling sum1 b12 $&c"
let c = abs(imag(i(vsum2)))/(2*pi*1k)
echo "coupling sum2 b12 $&c"
let c = abs(imag(i(vsum3)))/(2*pi*1k)
echo "coupling sum3 b12 $&c"
alter vb12 acmag = 0

alter vbd1 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum1) + i(vt1)))/(2*pi*1k)
echo "capacitance cd1 $&c"
let c = abs(imag(i(vsum1)))/(2*pi*1k)
echo "coupling sum1 bd1 $&c"
let c = abs(imag(i(vsum2)))/(2*pi*1k)
echo "coupling sum2 bd1 $&c"
let c = abs(imag(i(vsum3)))/(2*pi*1k)
echo "coupling sum3 bd1 $&c"
alter vbd1 acmag = 0

* INTEGRATOR 2
alter vv2 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum2) + i(vt2)))/(2*pi*1k)
echo "capacitance ck2 $&c"
alter vv2 acmag = 0

alter vb21 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum2) + i(vt2)))/(2*pi*1k)
echo "capacitance c21 $&c"
let c = abs(imag(i(vsum1)))/(2*pi*1k)
echo "coupling sum1 b21 $&c"
let c = abs(imag(i(vsum2)))/(2*pi*1k)
echo "coupling sum2 b21 $&c"
let c = abs(imag(i(vsum3)))/(2*pi*1k)
echo "coupling sum3 b21 $&c"
alter vb21 acmag = 0

alter vb23 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum2) + i(vt2)))/(2*pi*1k)
echo "capacitance c23 $&c"
let c = abs(imag(i(vsum1)))/(2*pi*1k)
echo "coupling sum1 b23 $&c"
let c = abs(imag(i(vsum2)))/(2*pi*1k)
echo "coupling sum2 b23 $&c"
let c = abs(imag(i(vsum3)))/(2*pi*1k)
echo "coupling sum3 b23 $&c"
alter vb23 acmag = 0

* INTEGRATOR 3
alter vb32 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum3) + i(vt3)))/(2*pi*1k)
echo "capacitance c32 $&c"
let c = abs(imag(i(vsum1)))/(2*pi*1k)
echo "coupling sum1 b32 $&c"
let c = abs(imag(i(vsum2)))/(2*pi*1k)
echo "coupling sum2 b32 $&c"
let c = abs(imag(i(vsum3)))/(2*pi*1k)
echo "coupling sum3 b32 $&c"
alter vb32 acmag = 0

alter vbd3 acmag = 1
ac lin 1 1k 1k
let c = abs(imag(i(vsum3) + i(vt3)))/(2*pi*1k)
echo "capacitance cd3 $&c"
let c = abs(imag(i(vsum1)))/(2*pi*1k)
echo "coupling sum1 bd3 $&c"
let c = abs(imag(i(vsum2)))/(2*pi*1k)
echo "coupling sum2 bd3 $&c"
let c = abs(imag(i(vsum3)))/(2*pi*1k)
echo "coupling sum3 bd3 $&c"
alter vbd3 acmag = 0

.endc
.end
