* aged-sense path run @RUN@: @DESIGN@ from @START@, input @EDGE@, at corner @CORNER@
@MODELS@
@NETLISTS@
.temp @TEMP@
.options reltol=@RELTOL@

Vpower vpower 0 @VDD@
Vground vground 0 0
@CIRCUIT@

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
