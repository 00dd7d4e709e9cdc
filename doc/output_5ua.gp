# Output waveform at 5 uA

# The data are output.dat of the output_fast and output_slow benches of doc/datasheet.toml,
# run at tt by make waveform, with columns time, V(outp) - V(outn), tone amplitude (uA) and
# carrier periods after the step.

# check that both runs are there and hold samples
# Stop with an error, because gnuplot itself only warns about a missing or empty file.
present(file) = system(sprintf("test -s '%s' && echo yes", file)) eq "yes"
if (!present(fast)) { exit error "output_5ua: missing ".fast }
if (!present(slow)) { exit error "output_5ua: missing ".slow }
stats fast using 4:2 skip 1 name "FAST" nooutput
stats slow using 4:2 skip 1 name "SLOW" nooutput
if (!exists("FAST_records") || !exists("SLOW_records")) { exit error "output_5ua: no samples in ".fast." or ".slow }

set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set xrange [-2:9]
set yrange [-50:400]
set y2range [-0.6875:5.5]
set xlabel "carrier periods after the dark-to-5 uA step"
set ylabel "V(outp) - V(outn) (mV)"
set y2label "tone amplitude (uA)"
set ytics nomirror
set y2tics 0, 1, 5
set grid
set key bottom right box opaque

print "output_5ua: plotting ", fast, " and ", slow
plot fast using 4:($2*1000) skip 1 with lines linewidth 1.5 linecolor rgb "#1f5fa8" title "fast range, 200 kHz", \
     slow using 4:($2*1000) skip 1 with lines linewidth 1.5 linecolor rgb "#c0392b" title "slow range, 25 kHz", \
     fast using 4:3 skip 1 axes x1y2 with lines dashtype 2 linecolor rgb "#555555" title "tone amplitude"
print "output_5ua: wrote ", output
