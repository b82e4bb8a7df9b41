# plot_transfer.gp -- doc/ds_transfer_R.png: the transfer staircase at tt and its best-fit line, one range.
# usage: gnuplot -e "dir='build/datasheet'; out='doc'; range='wide'; kind='extracted'; run='E'" scripts/plot_transfer.gp
# Reads dir/stair_R.dat and dir/labels.gp (written by scripts/datasheet.tcl plotdata).
load dir.'/labels.gp'
g = value('g_'.range); lin = value('lin_'.range); off = value('off_'.range)
set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set output out.'/ds_transfer_'.range.'.png'
set title sprintf("Transfer, %s range, tt, %s (run %s)\nbest-fit line %.4g mV per mA/ns, offset %.2f mV; linearity error %.2f %% FS", range, kind, run, g, off, lin)
set xlabel 'primary di/dt (mA/ns)'
set ylabel 'pin (mV)'
set y2label 'off the fitted line (% FS)'
set ytics nomirror
set y2tics
set y2range [-3:3]
set grid
set key top left
plot dir.'/stair_'.range.'.dat' using 1:3 with lines lw 1.5 lc rgb '#1f4e9c' title 'fitted line', \
     '' using 1:2 with points pt 7 ps 1.0 lc rgb '#1f4e9c' title 'step mean, 2 ns steps', \
     '' using 1:4 axes x1y2 with points pt 6 ps 1.0 lc rgb '#c0392b' title 'off the line (right axis)'
