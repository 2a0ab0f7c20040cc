# ----------------------------------------------------------------------------
# spectrum.gp : output spectrum of the model
# ----------------------------------------------------------------------------
set terminal @terminal
set output output
set termoption noenhanced

set xlabel "Frequency (MHz)"
set ylabel "Power (dBFS)"
set autoscale xfix
set grid
set key off

plot data using 1:2 with lines
