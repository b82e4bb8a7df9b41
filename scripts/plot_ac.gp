# plot_ac.gp -- doc/ds_ac_R.png: |H(f)| from primary di/dt to the 50 ohm pin at the four corners, one range.
# usage: gnuplot -e "dir='build/datasheet'; out='doc'; range='wide'; kind='extracted'; run='E'" scripts/plot_ac.gp
# Reads dir/ac_R_CORNER.dat and dir/labels.gp (written by scripts/datasheet.tcl plotdata).
load dir.'/labels.gp'
set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set output out.'/ds_ac_'.range.'.png'
set title sprintf("|H(f)|, %s range, %s (run %s); -3 dB frequency in the key", range, kind, run)
set xlabel 'frequency (MHz)'
set ylabel '|H| (mV per mA/ns)'
set logscale xy
set xrange [0.1:20000]
set format y '%g'
set grid xtics ytics mxtics
set key bottom left
plot for [c in 'tt slow_cold slow_hot fast_cold'] dir.'/ac_'.range.'_'.c.'.dat' using 1:2 with lines lw 1.5 \
     title sprintf('%s: %.0f MHz', c, value('f3_'.range.'_'.c))
