* a model from no kit
.subckt ep_nokit a y vgnd vnb
XN1 y a vgnd vnb nokit_nfet w=1.0 l=0.5
.ends
