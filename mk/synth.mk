# Issue 3: the synthesiser's own checks (tests/checks/synth.sh).
SYNTH_BAD := unknown_device narrow_w floating_gate missing_vgnd misspelt_pin rail_short dangling_pin
CHECKS += $(SYNTH_BAD:%=synth-bad-%) synth-new-nand2 synth-new-a21oi synth-repeat \
	synth-damage-contact synth-damage-swap synth-damage-cut
