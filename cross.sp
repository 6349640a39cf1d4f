.control
save  v(xcore.gateb) v(xcore.xtrim.x0) v(xcore.xtrim.sb0) v(xcore.xtrim.s0) v(xcore.xtrim.s2) v(xcore.xtrim.s3) v(xcore.xtrim.grb) v(xcore.xtrim.hold)
tran 50p 140n 60n
meas tran r1 when v(xcore.gateb)= cross=1 td=100.05n
let e1=(r1-100n)*1e9
echo "T xcore.gateb $&e1"
meas tran r2 when v(xcore.xtrim.x0)= cross=1 td=100.05n
let e2=(r2-100n)*1e9
echo "T xcore.xtrim.x0 $&e2"
meas tran r3 when v(xcore.xtrim.sb0)= cross=1 td=100.05n
let e3=(r3-100n)*1e9
echo "T xcore.xtrim.sb0 $&e3"
meas tran r4 when v(xcore.xtrim.s0)= cross=1 td=100.05n
let e4=(r4-100n)*1e9
echo "T xcore.xtrim.s0 $&e4"
meas tran r5 when v(xcore.xtrim.s2)= cross=1 td=100.05n
let e5=(r5-100n)*1e9
echo "T xcore.xtrim.s2 $&e5"
meas tran r6 when v(xcore.xtrim.s3)= cross=1 td=100.05n
let e6=(r6-100n)*1e9
echo "T xcore.xtrim.s3 $&e6"
meas tran r7 when v(xcore.xtrim.grb)= cross=1 td=100.05n
let e7=(r7-100n)*1e9
echo "T xcore.xtrim.grb $&e7"
meas tran r8 when v(xcore.xtrim.hold)= cross=1 td=100.05n
let e8=(r8-100n)*1e9
echo "T xcore.xtrim.hold $&e8"
.endc
.end
