# renders the committed plots from the files that doc/plotdata.tcl writes into build/plots
corners = "tt slow_cold slow_hot fast_cold"

# gnuplot only warns of a missing data file and draws the rest, so check them all first
do for [bench in "law step ripple s11"] {
    do for [c in corners] {
        data = "build/plots/".bench."_".c.".dat"
        if (system("test -s '".data."' && echo found") ne "found") {
            print "doc/plots.gp: missing ".data."; run tclsh doc/plotdata.tcl on a sign-off run first"
            exit status 1
        }
    }
}

set terminal pngcairo size 640,400 font ",10" noenhanced
set grid
set key left top

set output "doc/transfer.png"
set title "VOUT against input power at 1.95 GHz, extracted core"
set xlabel "input power (dBm)"
set ylabel "VOUT (V)"
plot for [c in corners] "build/plots/law_".c.".dat" using 1:2 with linespoints title c

set output "doc/law_error.png"
set title "law error against the 27 C, 3.3 V line of the same process, extracted core"
set ylabel "error (dB)"
set yrange [-2:2]
plot for [c in corners] "build/plots/law_".c.".dat" using 1:3 with linespoints title c, \
    1.5 with lines dashtype 2 lc "black" notitle, -1.5 with lines dashtype 2 lc "black" notitle

set output "doc/ripple.png"
set title "output ripple at 0.7 GHz, extracted core"
set xlabel "input power (dBm)"
set ylabel "ripple (mV peak to peak)"
set yrange [0:*]
set offsets 0, 0, 3, 0
set key right bottom
plot for [c in corners] "build/plots/ripple_".c.".dat" using 1:2 with linespoints title c, \
    20 with lines dashtype 2 lc "black" notitle
set offsets 0, 0, 0, 0

set output "doc/s11.png"
set title "S11 at the die pad with a 100 fF pad, extracted core"
set xlabel "frequency (GHz)"
set ylabel "S11 (dB)"
set xrange [0.7:2.7]
set yrange [*:0]
plot for [c in corners] "build/plots/s11_".c.".dat" using 1:2 with lines lw 2 title c, \
    -10 with lines dashtype 2 lc "black" notitle

# the rise and the fall side by side, each in ns from its input edge
set output "doc/step.png"
unset title
set xrange [-2:20]
set yrange [*:*]
set xlabel "time from the input step (ns)"
set multiplot layout 1,2 title "VOUT for a -40 to -10 dBm step at 1.95 GHz and back, extracted core"
set key right bottom
set ylabel "VOUT (V)"
set title "rise"
plot for [c in corners] "build/plots/step_".c.".dat" index 0 using 1:2 with lines title c
unset key
unset ylabel
set title "fall"
plot for [c in corners] "build/plots/step_".c.".dat" index 1 using 1:2 with lines title c
unset multiplot
