* models_error: a deck that ngspice refuses
* ------------------------------------------------------------------
* models_error.sp    resistor with an undefined parameter
* ------------------------------------------------------------------

v1 a 0 1
r1 a 0 {undefined_resistance}
.control
op
print v(a)
quit
.endc
.end
