tian_check: Tian's loop-gain probe of benches/stability.sp on a loop with a known answer
* An inverting amplifier, A0 = 1000, poles at 1 kHz and 1 MHz, 1 kohm of output
* resistance, drives a 10 kohm network that returns to its input: T = 1000 x 10/11 over
* the two poles.  The probe is the one of the stability bench: Vi with + on the network
* side (x) and - on the amplifier side (a), Ii into the network side.  Prints the ratio of
* the probe's T to the exact T at 10 Hz, 100 kHz and 10 MHz (magnitude and phase in deg).
Ein e 0 b 0 -1000
R1 e p1 1k
C1 p1 0 {1/(2*3.14159265*1e3*1k)}
E2 p2 0 p1 0 1
R2 p2 p2b 1k
C2 p2b 0 {1/(2*3.14159265*1e6*1k)}
E3 o 0 p2b 0 1
Ro o a 1k
Vi x a 0 ac 1
Ii 0 x 0 ac 0
Rl x b 1m
Rl2 b 0 10k
.control
ac dec 10 1 1e9
let vx1 = v(x)
let ip1 = i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 10 1 1e9
let vx2 = v(x)
let ip2 = i(vi)
let t = -1/(1-1/(2*(ac1.ip1*vx2 - ac1.vx1*ip2) + ac1.vx1 + ip2))
let jw = frequency*j(1)
let texact = 1000*10/11/((1+jw/1e3)*(1+jw/1e6))
let r = t/texact
let rm = mag(r)
let rp = 180/pi*ph(r)
let tph = 180/pi*cph(t)
meas ac fc when vdb(t)=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
let m1 = rm[10]
let m2 = rm[50]
let m3 = rm[70]
let p3 = rp[70]
echo "ratio_mag_10hz = $&m1"
echo "ratio_mag_100khz = $&m2"
echo "ratio_mag_10mhz = $&m3"
echo "ratio_ph_10mhz = $&p3"
echo "pm_deg = $&pm"
.endc
.end
