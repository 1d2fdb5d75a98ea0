* amp: error amplifier offset against trim code and device thresholds
* ============================================================================
* amp.sp  --  input offset of error_amp at the loop's operating point
* ============================================================================

.include "{{header}}"
.include "{{netlist}}"
.include "{{error_amp}}"

vsup vdd 0 {vdd}
vgnd vss 0 0
iamp vdd ib_amp 1u
idac vdd ib_dac 1u

* trim code from one source, bit k = floor(code / 2^k) mod 2
vcode code 0 32
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* ----------------------------------------------------------------------------
* Unity feedback with the output held at VG
* ----------------------------------------------------------------------------
* At DC inn follows out - tgt, so v(inp) - v(inn) is the input that puts the
* output at tgt, which is the B - A that the closed loop settles to.
vcm  cm  0 0.7
vinp inp cm 0
vtgt tgt 0 0.9
einn inn cm out tgt 1

xamp vdd vss inp inn out ib_amp ib_dac t0 t1 t2 t3 t4 t5 vss error_amp

.control
{{steps}}
.endc

.end
