* aged-sense pin capacitance run @RUN@: @CELL@ at corner @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@

Vpower vpower 0 @VDD@
Vground vground 0 0
@SOURCES@
Xcell @PINS@ @CELL@
Cload @OUTPUT@ 0 1f
@FIXTURE@

.control
set num_threads=1
@POINTS@
.endc
.end
