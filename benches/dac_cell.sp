* ina_trim_dac alone: IOUTP - IOUTN at every code
.include cells/ina_bias.spice
.include benches/code_decoder.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias vbp vcasn vbdac ina_bias

* OUTPUTS AT A1'S LOAD BRANCH
* A1's TRIMP and TRIMN at tt, inputs at VDD/2. They sit 0.06 V lower at slow_cold and 0.08 V higher
* at fast_hot, which moves IOUTP - IOUTN by under 0.2 pA at any code, so these serve every corner.
VIOUTP ioutp 0 0.584
VIOUTN ioutn 0 0.586

XDAC vdd vddd 0 vbdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 ioutp ioutn ina_trim_dac

* One step is about 20 nA out of 1.2 uA on each output, so the sweep runs at reltol 1e-6
.option reltol=1e-6 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc VCODE -64 63 1
* Newton iterations of the operating point and the sweep
rusage totiter
let dac = i(VIOUTP) - i(VIOUTN)
wrdata dac_cell.txt dac v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end
