# ----------------------------------------------------------------------------
# offset.gp : histogram of the slice offset samples
# ----------------------------------------------------------------------------
set terminal @terminal
set output output
set termoption noenhanced

set xlabel "Offset (mV)"
set ylabel "Samples per bin"
set yrange [0:*]
set grid
set key top left

plot for [column = 2:columns] data using 1:column with histeps linewidth 2 title columnhead(column)
