Unequal tones for the roubiq_meas THD tests
* big: 100 kHz at 40 mV with its third harmonic at 0.4 mV (-40 dBc).
* rev: the same two tones with the amplitudes swapped (+40 dBc): the fundamental is
* the tone at the given frequency, not the largest one.
* 10 periods, linearised to 4096 uniform steps of 100us/4096.
V1 big 0 SIN(0 40m 100k)
V2 big2 big SIN(0 0.4m 300k)
V3 rev 0 SIN(0 0.4m 100k)
V4 rev2 rev SIN(0 40m 300k)
R1 big2 0 1k
R2 rev2 0 1k
.control
set num_threads=1
tran 24.4140625n 100u 0 24.4140625n
linearize v(big2) v(rev2)
set filetype=binary
write tones_binary.raw v(big2) v(rev2)
.endc
.end
