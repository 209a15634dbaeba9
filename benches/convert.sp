BUGLE convert: whole converter with its SAR logic, two conversions at 100 kHz
.param iin=50.391u tclk=10u tclk_second=10u vdd=1.8 level_before=1 step_clock=1e3
.include conversion.spice
.end
