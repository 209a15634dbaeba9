Design notes
============

Failures met while designing BUGLE, each with its symptom, cause and fix.
Figures are from schematic runs at the named corner.

Series stacks carry less than their weight
------------------------------------------

Symptom
   With every element at 15 x 11 um and a reference of two strings of two, the
   single-element units of bits 7 to 4 gave 134.5 LSB for the MSB at tt and 27 C,
   and the full-scale gain moved by +2.3 % at 105 C and -1 % at -20 C. The stacks
   of bits 2 to 0 fell 3.6 to 6.6 % short of the reference.

Cause
   The kit's BSIM4 model does not give a string of N equal devices the current of
   one device N times as long. The upper devices sit on a raised source, and the
   loss grows with N and with temperature.

Fix
   Every unit of bits 7 to 4 is now built exactly like the reference (two strings
   of two elements), so the bulk of the current tracks the reference at every
   corner. Bit 3 is one such string. The element width of the 4, 8 and 16 deep
   stacks is raised by 3.7, 6.0 and 7.1 % to match at 27 C. What is left is a
   carry offset of about -70 nA at -20 C and +120 nA at 105 C (carry bench, no
   mismatch), and the four-element units halve the mismatch of bits 7 to 4.

Bottom devices at the edge of saturation when cold
--------------------------------------------------

Symptom
   At -20 C the wide-swing generator set the bottom drains at 0.27 V, only about
   20 mV above the element's saturation voltage.

Cause
   The triode device under the cascode replica was sized for 27 C, where the
   overdrive is lower.

Fix
   The triode device was lengthened from 8 to 11 um, which puts the bottom drains
   about 60 mV higher at every temperature. The carry bench prints the low edge of
   ``sum`` (where the MSB has lost 39 nA) and its margin below the comparator's
   balance voltage, at least 358 mV at every corner and crossing run.

Verilator library with no name, and a failed build that exits 0
---------------------------------------------------------------

Symptom
   ``ngspice vlnggen`` wrote a hidden ``build/sar/.so``, and after a Verilator
   error it still exited 0.

Cause
   vlnggen names its library after the first ``.v`` argument, and ours are
   ``.sv``. It also ignores the compiler's exit status.

Fix
   ``rtl/sar.mk`` deletes old outputs first, renames the library, and fails when no
   library was written.
