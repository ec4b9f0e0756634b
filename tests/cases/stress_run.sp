* stress reader case with two levels of hierarchy
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
.include tests/cases/stress_top.sp
.param vdd=1.2

* supplies
VDD vdd 0 {vdd} ; core supply
VHV hv 0 pwl(0 0 1u 4)

* pump under test
X1 IN OUT VDD HV TOP_CELL
+ gain = 2
RL out 0 1meg

.control
* these lines are commands and must not be read as devices
x9 in out missing_cell
tran 1n 1u
write stress.raw
.endc
.end
x8 in out missing_cell
