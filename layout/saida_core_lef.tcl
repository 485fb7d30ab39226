# Magic, in batch: the core's abstract from its GDS. Labels read from a GDS are text, not
# ports, so every label of the top cell is made a port first, or the LEF would hold no pin.
gds readonly true
gds read build/layout/saida_core.gds
load saida_core
select top cell
port makeall
lef write build/layout/saida_core.lef -hide
quit -noprompt
