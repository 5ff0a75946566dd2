* The cells of bench trim
* cp_core, extracted by the project
* cp_core
.subckt cp_core OUT VX
.ends
