* cpldo_core whose pass device names a model that no kit defines

.subckt cpldo_core VIN VCP VOUT SENSE VREF VSS
XMP VIN VCP VOUT VOUT nokit_nfet w=2000.0 l=0.5
.ends cpldo_core
