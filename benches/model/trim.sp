* trim: trim DAC currents into the folding nodes against code
* ============================================================================
* trim.sp  --  trim_dac output current difference over all 64 codes
* ============================================================================

.include "{{header}}"
.include "{{netlist}}"

* Folding nodes held where the amplifier puts them at code 100000
vsup vdd 0 {vdd}
vgnd vss 0 0
idac vdd ib 1u
vfp  fp  0 1.4
vfn  fn  0 1.4

* trim code from one swept source, bit k = floor(code / 2^k) mod 2
vcode code 0 32
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

xdac vdd vss ib t0 t1 t2 t3 t4 t5 fp fn vss trim_dac

.control
set wr_singlescale
set wr_vecnames
{{steps}}
.endc

.end
