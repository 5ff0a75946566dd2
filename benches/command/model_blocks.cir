* block fixtures for the model: cp_bias, cp_core with cp_gatefilter, cp_ota and cp_lf, each on its own
* supply. static lines come from the level shifters, so each is a bench level through 1 kohm that
* follows HIGH through a gain of 1 or 0
VHIGH HIGH 0 {vdd}

* cp_bias alone, master diode levels held by the bench, test currents into the cascode bias lines
VBIAS_SUPPLY BIAS_VDDS 0 {vdd}
RBIAS_SUPPLY BIAS_VDDS BIAS_VDD 1
IBIAS_REF 0 BIAS_IREF 50u
EBIAS_EN BIAS_ENS 0 HIGH 0 1
EBIAS_ENB BIAS_ENBS 0 HIGH 0 0
EBIAS_RNG2 BIAS_RNG2S 0 HIGH 0 1
EBIAS_RNG1 BIAS_RNG1S 0 HIGH 0 0
EBIAS_RNG0 BIAS_RNG0S 0 HIGH 0 0
RBIAS_EN BIAS_ENS BIAS_EN 1k
RBIAS_ENB BIAS_ENBS BIAS_ENB 1k
RBIAS_RNG2 BIAS_RNG2S BIAS_RNG2 1k
RBIAS_RNG1 BIAS_RNG1S BIAS_RNG1 1k
RBIAS_RNG0 BIAS_RNG0S BIAS_RNG0 1k
VBIAS_IMP BIAS_IMP 0 {vdd-1}
VBIAS_IMN BIAS_IMN 0 1
VBIAS_VBO BIAS_VBO 0 {vdd-1}
IBIAS_VBPC 0 BIAS_VBPC dc 0 ac 0
IBIAS_VBNC 0 BIAS_VBNC dc 0 ac 0
XBIAS BIAS_IREF BIAS_IMP BIAS_IMN BIAS_VBPC BIAS_VBNC BIAS_VBO BIAS_EN BIAS_ENB BIAS_RNG2 BIAS_RNG1 BIAS_RNG0
+ BIAS_VDD 0 cp_bias

* cp_core and its gate filters, fed with bench master currents and cascode levels
VCORE_SUPPLY CORE_VDDS 0 {vdd}
RCORE_SUPPLY CORE_VDDS CORE_VDD 1
ICORE_UP CORE_IMP 0 dc 50u ac 0
ICORE_DN 0 CORE_IMN dc 50u ac 0
VCORE_VBPC CORE_VBPC 0 {vdd-1.3}
VCORE_VBNC CORE_VBNC 0 1.3
ECORE_UP CORE_UPS 0 HIGH 0 1
ECORE_UPB CORE_UPBS 0 HIGH 0 0
ECORE_DN CORE_DNS 0 HIGH 0 1
ECORE_DNB CORE_DNBS 0 HIGH 0 0
ECORE_UPOFF CORE_UPOFFS 0 HIGH 0 0
ECORE_UPOFFB CORE_UPOFFBS 0 HIGH 0 1
ECORE_DNOFF CORE_DNOFFS 0 HIGH 0 0
ECORE_DNOFFB CORE_DNOFFBS 0 HIGH 0 1
ECORE_TRMB3 CORE_TRMB3S 0 HIGH 0 0
ECORE_TRMB2 CORE_TRMB2S 0 HIGH 0 1
ECORE_TRMB1 CORE_TRMB1S 0 HIGH 0 1
ECORE_TRMB0 CORE_TRMB0S 0 HIGH 0 1
RCORE_UP CORE_UPS CORE_UP 1k
RCORE_UPB CORE_UPBS CORE_UPB 1k
RCORE_DN CORE_DNS CORE_DN 1k
RCORE_DNB CORE_DNBS CORE_DNB 1k
RCORE_UPOFF CORE_UPOFFS CORE_UPOFF 1k
RCORE_UPOFFB CORE_UPOFFBS CORE_UPOFFB 1k
RCORE_DNOFF CORE_DNOFFS CORE_DNOFF 1k
RCORE_DNOFFB CORE_DNOFFBS CORE_DNOFFB 1k
RCORE_TRMB3 CORE_TRMB3S CORE_TRMB3 1k
RCORE_TRMB2 CORE_TRMB2S CORE_TRMB2 1k
RCORE_TRMB1 CORE_TRMB1S CORE_TRMB1 1k
RCORE_TRMB0 CORE_TRMB0S CORE_TRMB0 1k
XCORE CORE_OUT CORE_VX CORE_UP CORE_UPB CORE_DN CORE_DNB CORE_UPOFF CORE_UPOFFB CORE_DNOFF CORE_DNOFFB
+ CORE_TRMB3 CORE_TRMB2 CORE_TRMB1 CORE_TRMB0 CORE_IMP CORE_IMN CORE_GPO CORE_GNO CORE_VBPC CORE_VBNC
+ CORE_VDD 0 cp_core
XCORE_FILTER CORE_IMP CORE_GPO CORE_IMN CORE_GNO CORE_VX CORE_VDD 0 cp_gatefilter

* tester force on vctrl, vx held at the same level as the ota would hold it
VCORE_FORCE CORE_SMU 0 1.5
RCORE_FORCE CORE_SMU CORE_OUT 10
ECORE_VX CORE_VXS 0 CORE_OUT 0 1
RCORE_VX CORE_VXS CORE_VX 10

* test currents into the steering nodes and vx, for their capacitance
ICORE_SU 0 xcore.su dc 0 ac 0
ICORE_SD 0 xcore.sd dc 0 ac 0
ICORE_VX 0 CORE_VX dc 0 ac 0

* cp_ota alone in unity gain, its bias sink and vctrl from the bench, a test current into vx
VOTA_SUPPLY OTA_VDDS 0 {vdd}
ROTA_SUPPLY OTA_VDDS OTA_VDD 1
IOTA_BIAS OTA_VBO 0 20u
EOTA_ENB OTA_ENBS 0 HIGH 0 0
ROTA_ENB OTA_ENBS OTA_ENB 1k
VOTA_FORCE OTA_SMU 0 1.5
ROTA_FORCE OTA_SMU OTA_INP 10
IOTA_LOAD 0 OTA_VX 0
XOTA OTA_INP OTA_VX OTA_VX OTA_VBO OTA_ENB OTA_VDD 0 cp_ota

* cp_lf alone, a test current into vctrl and a dc path that the filter lacks
ILF_TEST 0 LF_VCTRL dc 0 ac 0
RLF_HOLD LF_VCTRL 0 1g
XLF LF_VCTRL 0 cp_lf

.options method=gear reltol=1e-4
.end
