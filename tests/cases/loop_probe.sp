Double-injection probe on a loop with a known gain, loaded on both sides of the break
.param vac=1 iac=0

* loop: transconductor into an RC pole, buffer with output resistance, load on the far side
G1 r 0 a 0 1m
R1 r 0 100k
C1 r 0 1.59n
E1 e 0 r 0 1
Rout e d 1k
Cd d 0 10n
Rin a 0 1k

* probe as in benches/loop.sp: d is the driving side, a the driven one
Vprobe a d dc 0 ac {vac}
Iprobe 0 d dc 0 ac {iac}

.control
ac dec 20 1 1meg
let tv = -v(d)/v(a)
set ac_v = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1meg
let ifwd = -i(vprobe)
let ti = -(ifwd - 1)/ifwd
let tloop = ({$ac_v}.tv*ti - 1)/({$ac_v}.tv + ti + 2)

* the same loop by hand
let s = j(2*pi*real(frequency))
let zload = 1k/(1 + s*1k*10n)
let texact = 1m*100k/(1 + s*100k*1.59n)*zload/(zload + 1k)
let err_db = vecmax(abs(db(tloop) - db(texact)))
let err_deg = vecmax(abs(cph(tloop) - cph(texact)))*180/pi
let gain_db = db(texact[0])
echo "gain_db = $&gain_db"
echo "err_db = $&err_db"
echo "err_deg = $&err_deg"
.endc
.end
