RC network noise
* A 10 kohm resistor with 1 pF, whose output noise integrates to kT/C, in .noise and then in a
* transient in which a sized trrandom current stands for the resistor's noise
*
* The test adds the parameters: transient (0 for .noise), stop, noise_step and noise_amplitude.

.option seed=1
.csparam transient={transient}
rload OUT 0 10k
cload OUT 0 1p
inoise OUT 0 dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_amplitude} 0)

.tran 0.1n {stop} 0 {noise_step}

.control
set wr_singlescale
set wr_vecnames
if transient > 0
  run
  wrdata waveform.txt v(OUT)
else
  noise v(OUT) inoise dec 20 1k 100g
  setplot previous
  wrdata noise_out.txt onoise_spectrum inoise_spectrum
end
.endc

.end
