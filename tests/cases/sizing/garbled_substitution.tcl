# Kit table with a command substitution in a row
kit nokit
temp 27
bias -vds 0.9 -wextract 10 -idgds 150e-9
window -low 1e-9 -high 10e-6
lengths {1 2 4}
widths {0.42 1}
device nfet_01v8 -type n -wmin 0.42
row nfet_01v8 1 -i0 1.2000e-06 -n 1.4000 -gdsid 5.0000e-02 -fiterr 5.0
row nfet_01v8 2 -i0 [exec true] -n 1.4200 -gdsid 3.0000e-02 -fiterr 5.0
