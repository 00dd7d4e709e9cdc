# Conversion gain over the corners

# The data are the conv_gain_fast and conv_gain_slow rows of the whole signoff run of
# make test (build/signoff/gophase/spec/values.csv), one line a corner from conv_gain_data.tcl.

# check the data and count the corners
# Stop with an error, because gnuplot itself only warns about a missing or empty file.
present(file) = system(sprintf("test -s '%s' && echo yes", file)) eq "yes"
if (!present(data)) { exit error "conv_gain_corners: missing ".data }
stats data using 1:3 name "GAIN" nooutput
if (!exists("GAIN_records")) { exit error "conv_gain_corners: no corners in ".data }

set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

# shade the corner window
set object 1 rectangle from graph 0, first 93.5 to graph 1, first 98.5 behind fillcolor rgb "#e8f0e8" fillstyle solid noborder
set label 1 "93.5 to 98.5 dBOhm at every corner" at graph 0.02, first 98.25 font "Sans,9"

set xrange [-0.5:GAIN_max_x + 0.7]
set yrange [93:99]
set ylabel "conversion gain (dBOhm)"
set grid ytics
set key outside bottom center horizontal

print "conv_gain_corners: plotting ", data
plot data using 1:3:xticlabels(2) with points pointtype 7 pointsize 1.2 linecolor rgb "#1f5fa8" title "fast, 0.5 uA", \
     data using 1:4 with points pointtype 5 pointsize 1.2 linecolor rgb "#1f5fa8" title "fast, 5 uA", \
     data using ($1+0.2):5 with points pointtype 6 pointsize 1.2 linecolor rgb "#c0392b" title "slow, 0.5 uA", \
     data using ($1+0.2):6 with points pointtype 4 pointsize 1.2 linecolor rgb "#c0392b" title "slow, 5 uA", \
     93.5 with lines dashtype 2 linecolor rgb "#2e7d32" notitle, \
     98.5 with lines dashtype 2 linecolor rgb "#2e7d32" notitle
print "conv_gain_corners: wrote ", output
