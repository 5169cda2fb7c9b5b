# axcorner correlate: {{ design }} mapped onto {{ liberty }}
read_liberty -lib {{ liberty }}
read_verilog {{ design }}
hierarchy -check -top {{ top }}
synth -flatten -noabc -top {{ top }}
# ABC's default script fails on this cell set, so the older map command does the mapping. Cells with two
# outputs, such as fa_2, are instantiated as written, and ABC warns on them.
abc -liberty {{ liberty }}{% for cell in dont_use %} -dont_use {{ cell }}{% endfor %} -script +strash;map;topo
opt_clean -purge
stat -liberty {{ liberty }}
write_verilog -noattr -noexpr mapped.v
