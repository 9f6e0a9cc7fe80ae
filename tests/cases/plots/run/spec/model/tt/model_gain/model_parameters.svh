// model parameters written by tests/cases/plots/make_cases.py
defparam dut.CIN = 1e-11;
defparam dut.CFB = 2.5e-13;
defparam dut.CPF = 2.5e-13;
defparam dut.CP = 5e-13;
defparam dut.RPSEUDO = 1e+09;
defparam dut.A0 = 10000;
defparam dut.CLOAD = 2e-12;
defparam dut.GM = 5e-05;
