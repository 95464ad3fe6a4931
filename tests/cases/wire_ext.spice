* a few lines in the form of the drawn core's extraction, written for tests/test_wireloads.py
.subckt core VDD VSS
X0 VDD XD1.D XD1.SZPP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 m=8
C0 XD1.B XD1.BR 30f
C1 XD4.B XD4.BR 10f
C2 XD1.SNB P1 16f
C3 XD1.SAN P1 2f
C4 C1_G VSS 100f
C5 C1_G P1 12f
C6 P1 V2P 101f
C7 VDD VSS 500f
C8 a_1_2# P1 3f
C9 C2_X3 VDD 40f
C10 XD1.B XD4.NB 8f
.ends core
