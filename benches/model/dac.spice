* TRIM DAC ON THE OP-AMP'S LOAD
* Each pin is a source at 0 or VDDD, set by the model bench for each code.
XDAC vdd vddd 0 vbdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 trimp trimn ina_trim_dac
XCTP trimp 0 cparasitic c=60f
XCTN trimn 0 cparasitic c=60f
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 0
