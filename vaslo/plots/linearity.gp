# ----------------------------------------------------------------------------
# linearity.gp : DNL and INL per code from the ramp
# ----------------------------------------------------------------------------
set terminal @terminal
set output output
set termoption noenhanced
set datafile missing "?"

set xlabel "Code (DNL), transition (INL)"
set ylabel "LSB"
set xrange [0.5:15.5]
set yrange [-0.4:0.4]
set xtics 1, 1, 15
set grid
set key top right

plot data using 1:2 with linespoints pointtype 7 title "DNL", \
     data using 1:3 with linespoints pointtype 5 title "INL", \
     limit with lines dashtype 2 linecolor "black" title "limit", \
     -limit with lines dashtype 2 linecolor "black" notitle
