# plot_track.gp -- doc/ds_track_wide.png: the pin against true di/dt, aggressor in random mode, wide range, tt.
# usage: gnuplot -e "dir='build/datasheet'; out='doc'; kind='extracted'; run='E'" scripts/plot_track.gp
# Reads dir/track_wide_tt.dat and dir/labels.gp (written by scripts/datasheet.tcl plotdata).
load dir.'/labels.gp'
set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set output out.'/ds_track_wide.png'
set title sprintf("Tracking, wide, tt, %s (run %s), random mode: pin / %.4g mV per mA/ns against true\ndi/dt through one pole at %.0f MHz, delayed %.0f ps; rms error %.2f mA/ns (40 to 290 ns)", kind, run, trk_g, trk_fc, trk_d, trk_rms)
set xlabel 'time (ns)'
set ylabel 'di/dt (mA/ns)'
set xrange [100:160]
set grid
set key top right
plot dir.'/track_wide_tt.dat' using 1:2 with lines lw 2 lc rgb '#999999' title 'true di/dt, band-limited', \
     '' using 1:3 with lines lw 1 lc rgb '#1f4e9c' title 'pin / gain'
