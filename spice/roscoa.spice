* Roscoa: tunable 1 MHz quadrature sine source
.subckt roscoa VDD VSS EN IBIAS VMID VSET VTUNE OUTI OUTQ

* BIAS AND REFERENCES
XBIAS VDD VSS EN IBIAS VCM ENDLY ENB IBD1 IBD2 IBD3 IBD4 IBD5 IBD6 IBC1 IBC2 IBV IBT IBA IBO1 IBO2 IBS bias
XVCM VDD VSS VMID VCM IBV vcm
XTUNE VDD VSS VTUNE VCM VC1 VC2 VPRE IBT tune

* CORE
XCORE VDD VSS VCM VC1 VC2 VG4 V1P V1N V2P V2N ENDLY ENB IBD1 IBD2 IBD3 IBD4 IBD5 IBD6 IBC1 IBC2 IBS core

* AMPLITUDE LOOP
XAGC VDD VSS ENDLY OUTI OUTQ VSET VMID VC1 VC2 VPRE VG4 IBA agc

* OUTPUTS
XOBI VDD VSS V1P V1N VMID OUTI ENDLY IBO1 outbuf
XOBQ VDD VSS V2P V2N VMID OUTQ ENDLY IBO2 outbuf
.ends roscoa
