# renders the committed plots from the files that doc/plotdata.tcl writes into build/plots
set terminal pngcairo size 640,400 font ",10" noenhanced
set grid
set key left top
corners = "tt slow_cold slow_hot fast_cold"

set output "doc/transfer.png"
set title "VOUT against input power at 1.95 GHz, extracted core, mid-scale codes"
set xlabel "input power (dBm)"
set ylabel "VOUT (V)"
plot for [c in corners] "build/plots/law_".c.".dat" using 1:2 with linespoints title c

set output "doc/law_error.png"
set title "law error against the 27 C, 3.3 V line of the same process, extracted core"
set ylabel "error (dB)"
set yrange [-2:2]
plot for [c in corners] "build/plots/law_".c.".dat" using 1:3 with linespoints title c, \
    1.5 with lines dashtype 2 lc "black" notitle, -1.5 with lines dashtype 2 lc "black" notitle
