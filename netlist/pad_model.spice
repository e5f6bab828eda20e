.subckt pad_model PAD VSS
cpad PAD VSS 100f
.ends pad_model
