# {{ name }}: the drawn ring again, with a side halo of {{ halo }} um, wider than its runs' spacing
drc off
load {{ name }} -silent
extract path {{ folder }}
extract style ngspice()
extract halo {{ halo }}um
extract all
quit -noprompt
