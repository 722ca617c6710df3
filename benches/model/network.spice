* GAIN NETWORK
* Every port is held by its own source at VDD/2 plus a step on one of them, so the source
* currents give each string's conductance.
VA1OUT a1out 0 {vdd/2}
VA1INN a1inn 0 {vdd/2}
VA2INN a2inn 0 {vdd/2}
VA2OUT a2out 0 {vdd/2}
VA3INN a3inn 0 {vdd/2}
VA3INP a3inp 0 {vdd/2}
VOUT out 0 {vdd/2}
VREF ref 0 {vdd/2}
XNET a1out a1inn a2inn a2out a3inn a3inp out ref 0 ina_resistors
