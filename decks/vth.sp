* aged-sense threshold sweep @RUN@ at corner @CORNER@
@MODELS@
.temp @TEMP@
.options reltol=@RELTOL@

Vpower vpower 0 @VDD@
Vgate gate 0 0
@DEVICES@

.control
set num_threads=1
dc vgate 0 @VDD@ @STEP@
@MEASURES@
.endc
.end
