* ==============================================================================
* rlc_tank.sp: RLC tank and resistive source of known answers
* ==============================================================================
* Parallel tank: L 2 nH, C 0.7916 pF, R 221 ohm, driven by 1 A (AC), so
* |V(tank)| is |Z|: f0 = 3.99993 GHz, Q = 4.3967, -3 dB band 909.75 MHz.
* Port: EMF behind 50 ohm into 100 ohm, so S11 = +1/3.
* Noise: the bench's 290 K source into a noiseless 50 ohm load (NF = 0 dB), and
* into a 50 ohm load at 290 K made of a second source with its EMF grounded
* (NF = 3.01 dB).
* The test fills in @OUT@ (a folder) and @TEMP@, and runs from the project root.
.include benches/parts.spice
Idrive  0     tank  dc 0 ac 1
Ltank   tank  0     2n
Ctank   tank  0     0.7916p
Rtank   tank  0     221
Vemf    emf   0     dc 0 ac 1
Xsrc    emf   port  0  bench_rfsource
Rload   port  0     100 noisy=0
Vemf2   emf2  0     dc 0 ac 1
Xsrc2   emf2  load  0  bench_rfsource
Rload2  load  0     50 noisy=0
Vemf3   emf3  0     dc 0 ac 1
Xsrc3   emf3  load3 0  bench_rfsource
Xload3  0     load3 0  bench_rfsource
.temp @TEMP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 2001 3g 5g
wrdata @OUT@/rlc_ac.txt v(tank) v(port) v(emf)
noise v(load) vemf2 lin 11 3.5g 4.5g
setplot noise1
wrdata @OUT@/rlc_noise_clean.txt inoise_spectrum
noise v(load3) vemf3 lin 11 3.5g 4.5g
setplot noise3
wrdata @OUT@/rlc_noise_hot.txt inoise_spectrum
.endc
.end
