# ----------------------------------------------------------------------------
# transfer.gp : output code against VIN from the ramp
# ----------------------------------------------------------------------------
set terminal @terminal
set output output
set termoption noenhanced

set xlabel "VIN (V)"
set ylabel "Code"
set xrange [vrefl:vrefh]
set yrange [-0.5:15.5]
set ytics 0, 3, 15
set grid
set key off

plot data using 1:2 with steps linewidth 2
