* whole path, pins through the tester's 1 kohm; every control pin follows HIGH through a gain of 1 or 0
VSUPPLY VDDS 0 {vdd}
RSUPPLY VDDS VDD 1
VSUPPLYL VDDLS 0 {vddl}
RSUPPLYL VDDLS VDDL 1
IREF 0 IREF 50u

.param tm_up=1 tm_dn=0 range2=1 range1=0 range0=0 trim3=1 trim2=0 trim1=0 trim0=0
VHIGH HIGH 0 {vddl}
ETM_UP TM_UPS 0 HIGH 0 {tm_up}
ETM_DN TM_DNS 0 HIGH 0 {tm_dn}
RTM_UP TM_UPS TM_UP 1k
RTM_DN TM_DNS TM_DN 1k
ERANGE2 RANGE2S 0 HIGH 0 {range2}
ERANGE1 RANGE1S 0 HIGH 0 {range1}
ERANGE0 RANGE0S 0 HIGH 0 {range0}
ETRIM3 TRIM3S 0 HIGH 0 {trim3}
ETRIM2 TRIM2S 0 HIGH 0 {trim2}
ETRIM1 TRIM1S 0 HIGH 0 {trim1}
ETRIM0 TRIM0S 0 HIGH 0 {trim0}
RRANGE2 RANGE2S RANGE2 1k
RRANGE1 RANGE1S RANGE1 1k
RRANGE0 RANGE0S RANGE0 1k
RTRIM3 TRIM3S TRIM3 1k
RTRIM2 TRIM2S TRIM2 1k
RTRIM1 TRIM1S TRIM1 1k
RTRIM0 TRIM0S TRIM0 1k

* clocks held low
RREF 0 REF 50
RFB 0 FB 50

XDUT REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VDD VDDL 0 cplf

* tester force on vctrl
VSMU SMU 0 1.5
RSMU SMU VCTRL 10

.options method=gear reltol=1e-4
.control
* each reading is an operating point, as the range bench takes them. the pins change by alterparam and
* reset, so that the first point of each setting starts from scratch: started from the point before, the
* operating point after a change of range code failed at the slow corner
@READINGS@
.endc
.end
