# ----------------------------------------------------------------------------
# regen.gp : decision delay against overdrive, with the tau fit
# ----------------------------------------------------------------------------
set terminal @terminal
set output output
set termoption noenhanced

set xlabel "Overdrive (mV)"
set ylabel "Delay, ckl rise to q (ns)"
set logscale x
set xrange [0.005:2]
set grid
set key outside right

plot for [run = 0:runs - 1] points index run using 1:2 with points pointtype 7 \
         linecolor run + 1 title word(labels, run + 1), \
     for [run = 0:runs - 1] fits index run using 1:2 with lines linecolor run + 1 notitle
