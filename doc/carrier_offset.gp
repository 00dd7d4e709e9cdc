# Carrier-offset response of the model

# The data are fast.dat and slow.dat in build/sweep, from the carrier-offset sweep of the
# real-number model (the sweep bench of doc/datasheet.toml). Their rows hold the tone's
# offset from the reference over f0 and the baseband level relative to the in-phase gain (dB).

# check that both ranges are there with offsets on both sides
# Stop with an error, because gnuplot itself only warns about a missing or empty file.
present(file) = system(sprintf("test -s '%s' && echo yes", file)) eq "yes"
if (!present(fast)) { exit error "carrier_offset: missing ".fast }
if (!present(slow)) { exit error "carrier_offset: missing ".slow }
above(x) = x > 0 ? x : NaN
below(x) = x < 0 ? -x : NaN
stats fast using (above($1)):2 name "FAST_ABOVE" nooutput
stats fast using (below($1)):2 name "FAST_BELOW" nooutput
stats slow using (above($1)):2 name "SLOW_ABOVE" nooutput
stats slow using (below($1)):2 name "SLOW_BELOW" nooutput
if (!exists("FAST_ABOVE_records") || !exists("FAST_BELOW_records") || \
    !exists("SLOW_ABOVE_records") || !exists("SLOW_BELOW_records")) {
    exit error "carrier_offset: ".fast." and ".slow." must both hold positive and negative offsets"
}

set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set logscale x
set xrange [0.05:10]
set format x "%g"
set xlabel "|tone offset from the reference| / f0"
set ylabel "baseband level re in-phase gain (dB)"
set grid xtics mxtics ytics
set key bottom left box opaque

print "carrier_offset: plotting ", fast, " and ", slow
plot fast using (above($1)):2 with linespoints pointtype 7 pointsize 0.5 linecolor rgb "#1f5fa8" title "fast range, tone above ref", \
     fast using (below($1)):2 with linespoints pointtype 6 pointsize 0.5 dashtype 2 linecolor rgb "#1f5fa8" title "fast range, tone below ref", \
     slow using (above($1)):2 with linespoints pointtype 5 pointsize 0.5 linecolor rgb "#c0392b" title "slow range, tone above ref", \
     slow using (below($1)):2 with linespoints pointtype 4 pointsize 0.5 dashtype 2 linecolor rgb "#c0392b" title "slow range, tone below ref"
print "carrier_offset: wrote ", output
