# safro_ctrl: the flow's routed GDS as Magic cells, for the top to place

# Read-only keeps the kit cells' own GDS, layers and all, in what Magic writes back.
gds readonly true
gds read ../../flow/results/sky130hd/safro_ctrl/base/6_final.gds
load safro_ctrl
writeall force
gds write safro_ctrl.gds
quit -noprompt
