BUGLE convert_fast: whole converter with its SAR logic, two conversions at 250 kHz
.param iin=50.391u tclk=4u tclk_second=4u vdd=1.8 level_before=1 step_clock=1e3
.include conversion.spice
.end
