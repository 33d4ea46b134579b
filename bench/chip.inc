* whole circuit with the drawn core, in its fixture
.include ../spice/sokdiagamp.spice
.include fixture.inc
xdut vdd 0 inp inn outp outn vref iref en clk done sokdiagamp
