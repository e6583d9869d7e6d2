kabdq channel bench, insertion and return loss and pulse response between 50 ohm ports, and a POD write
.include $ROOT/benches/parts/channel.sp

* one 781.25 ps bit, 30 ps edges, 50 ohm source and load
* The load has its own source, which drives the far port in the sweep for S22 and is 0 V otherwise.
vsource source 0 dc 0 ac 1 pulse(0 1 100p 30p 30p 751.25p 100n)
rsource source near 50
xchannel near far channel
rload far load 50
vload load 0 dc 0 ac 0

* POD write, 34 ohm driver into the DRAM termination
* The pattern is 40 bits of inverted PRBS7 (bits 105 to 126, then 0 to 17), so the run of seven
* zeros is followed by the run of six ones. It starts low, so the operating point is the DC low.
vddq vddq 0 {vdd}
vpod pod_source 0 pwl(
+ 0p 0 2323.75p 0 2363.75p {vdd} 3886.25p {vdd} 3926.25p 0 5448.75p 0 5488.75p {vdd}
+ 7011.25p {vdd} 7051.25p 0 7792.5p 0 7832.5p {vdd} 8573.75p {vdd} 8613.75p 0 9355p 0
+ 9395p {vdd} 10136.25p {vdd} 10176.25p 0 10917.5p 0 10957.5p {vdd} 11698.75p {vdd} 11738.75p 0
+ 17167.5p 0 17207.5p {vdd} 21855p {vdd} 21895p 0 22636.25p 0 22676.25p {vdd} 26542.5p {vdd}
+ 26582.5p 0 28105p 0 28145p {vdd}
+ )
rdriver pod_source pod_near 34
cnear pod_near 0 0.48p
xpod pod_near pod_far channel
rterm pod_far vddq 40
cfar pod_far 0 1.0p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* insertion loss
* S21 between 50 ohm ports is 2 v(far) with the source at ac 1.
ac lin 1 640meg 640meg
let loss_db = -db(2*v(far))
print loss_db

* S-parameters for the pulse check and the return loss
* A linear sweep from 1 mHz in 10 MHz steps gives the grid of a 100 ns period, with its first
* point standing in for DC. A source at ac 1 sends a 0.5 V wave into its port, so S22 is
* 2 v(far) - 1 while the load's source drives, and S11 is 2 v(near) - 1 while the pulse source
* drives.
alter @vsource[acmag] = 0
alter @vload[acmag] = 1
ac lin 2501 1m 25g
let s22_real = real(2*v(far) - 1)
let s22_imag = imag(2*v(far) - 1)
alter @vsource[acmag] = 1
alter @vload[acmag] = 0
ac lin 2501 1m 25g
let s21_real = real(2*v(far))
let s21_imag = imag(2*v(far))
let s11_real = real(2*v(near) - 1)
let s11_imag = imag(2*v(near) - 1)
let s22_real = ac2.s22_real
let s22_imag = ac2.s22_imag
wrdata channel_sparameters.txt s21_real s21_imag s11_real s11_imag s22_real s22_imag

* DC drop of the POD low
op
let pod_dc_drop_mv = 1000*(v(pod_far) - v(pod_near))
print pod_dc_drop_mv

* pulse response and POD write
* noinit keeps the operating point of every channel node out of the log. The 2 ps step resolves
* the 30 ps and 40 ps source edges and the peak of the POD overshoot.
option noinit
tran 2p 32n
wrdata channel_pulse.txt v(source) v(far)
wrdata channel_pod.txt v(pod_source) v(pod_near) v(pod_far) v(vddq)
.endc

.end
