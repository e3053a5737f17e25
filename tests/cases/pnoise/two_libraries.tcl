# made-up results of the p check on two libraries and three couplings, read by the report tests alone
# xnor2_1 A to Y when B (input) and xnor2_1 B to Y when A (output) lie outside 0.6 < p < 0.95, and
# hd xnor2_1 A to Y when !B (supply) and the linear_sum_fault point miss 0.03
dict create \
    corner tt_025C_1v80 generator {bin/mazarc pnoise -sample tests/cases/ci_noise_sample.tcl -corner tt_025C_1v80} \
    bound 0.03 window {0.6 0.95} instants 2000 \
    points {
    {lib hd cell sky130_fd_sc_hd__inv_8 arc {A to Y} when {} coupling input vdd 0.837 sigma 0.433 sigma_p {} hold 2.4e-09 copies 2
        samples 4000 correct 3400 simulated 0.85 analytic 0.84115 error -0.00885 judged 1 pass 1 name {}
        states {low {samples 2000 correct 1712 simulated 0.856 analytic 0.8521} high {samples 2000 correct 1688 simulated 0.844 analytic 0.8302}}}
    {lib hd cell sky130_fd_sc_hd__xnor2_1 arc {A to Y} when B coupling input vdd 0.837 sigma 0.213 sigma_p {} hold 3.1e-09 copies 2
        samples 4000 correct 3986 simulated 0.9965 analytic 0.9985 error 0.002 judged 0 pass {} name {}
        states {low {samples 2000 correct 1996 simulated 0.998 analytic 0.9991} high {samples 2000 correct 1990 simulated 0.995 analytic 0.9979}}}
    {lib hd cell sky130_fd_sc_hd__inv_8 arc {A to Y} when {} coupling output vdd 0.837 sigma 0.362 sigma_p {} hold 2.4e-09 copies 2
        samples 4000 correct 3520 simulated 0.88 analytic 0.88065 error 0.00065 judged 1 pass 1 name {}
        states {low {samples 2000 correct 1770 simulated 0.885 analytic 0.8871} high {samples 2000 correct 1750 simulated 0.875 analytic 0.8742}}}
    {lib hd cell sky130_fd_sc_hd__xnor2_1 arc {A to Y} when !B coupling supply vdd 0.837 sigma 0.313 sigma_p 0.347 hold 3.1e-09 copies 2
        samples 4000 correct 3204 simulated 0.801 analytic 0.76865 error -0.03235 judged 1 pass 0 name {}
        states {low {samples 2000 correct 1670 simulated 0.835 analytic 0.8402} high {samples 2000 correct 1534 simulated 0.767 analytic 0.6971}}
        substitution 0.7793}
    {lib hdll cell sky130_fd_sc_hdll__inv_8 arc {A to Y} when {} coupling input vdd 0.837 sigma 0.433 sigma_p {} hold 2.6e-09 copies 2
        samples 4000 correct 3242 simulated 0.8105 analytic 0.81835 error 0.00785 judged 1 pass 1 name {}
        states {low {samples 2000 correct 1640 simulated 0.82 analytic 0.8317} high {samples 2000 correct 1602 simulated 0.801 analytic 0.805}}}
    {lib hdll cell sky130_fd_sc_hdll__inv_8 arc {A to Y} when {} coupling output vdd 0.837 sigma 0.362 sigma_p {} hold 2.6e-09 copies 2
        samples 4000 correct 3480 simulated 0.87 analytic 0.87005 error 5e-05 judged 1 pass 1 name {}
        states {low {samples 2000 correct 1758 simulated 0.879 analytic 0.8811} high {samples 2000 correct 1722 simulated 0.861 analytic 0.859}}}
    {lib hdll cell sky130_fd_sc_hdll__xnor2_1 arc {B to Y} when A coupling output vdd 0.837 sigma 0.101 sigma_p {} hold 3.3e-09 copies 2
        samples 4000 correct 4000 simulated 1 analytic 1 error 0 judged 0 pass {} name {}
        states {low {samples 2000 correct 2000 simulated 1 analytic 1.0} high {samples 2000 correct 2000 simulated 1 analytic 1.0}}}
    {lib hdll cell sky130_fd_sc_hdll__inv_8 arc {A to Y} when {} coupling supply vdd 0.837 sigma 0.283 sigma_p 0.274 hold 2.6e-09 copies 8
        samples 16000 correct 13970 simulated 0.873125 analytic 0.83315 error -0.039975 judged 1 pass 0 name linear_sum_fault
        states {low {samples 8000 correct 7260 simulated 0.9075 analytic 0.911} high {samples 8000 correct 6710 simulated 0.83875 analytic 0.7553}}
        substitution 0.857}
    } \
    energy {
    {lib hd cell sky130_fd_sc_hd__inv_8 arc {A to Y} when {} vdd 0.837 sigma 0.362 simulated 0.88 capacitance 0.07247 e_total 29.84 e_switching 27.91}
    {lib hdll cell sky130_fd_sc_hdll__inv_8 arc {A to Y} when {} vdd 0.837 sigma 0.362 simulated 0.87 capacitance 0.06893 e_total 27.12 e_switching 25.48}
    {lib hdll cell sky130_fd_sc_hdll__xnor2_1 arc {B to Y} when A vdd 0.837 sigma 0.101 simulated 1.0 capacitance 0.03421 e_total 11.37 e_switching 10.96}
    } \
    crosscheck {
    {lib hd cell sky130_fd_sc_hd__inv_8 arc {A to Y} when {} coupling input vdd 0.837 sigma 0.433 sigma_p {} source trnoise samples 2000 simulated 0.8395 analytic 0.84115}
    {lib hd cell sky130_fd_sc_hd__inv_8 arc {A to Y} when {} coupling output vdd 0.837 sigma 0.362 sigma_p {} source trnoise samples 2000 simulated 0.8745 analytic 0.88065}
    {lib hd cell sky130_fd_sc_hd__inv_8 arc {A to Y} when {} coupling supply vdd 0.837 sigma 0.313 sigma_p 0.347 source trnoise samples 2000 simulated 0.8005 analytic 0.81215}
    } \
    supplies {
    {lib hd cell sky130_fd_sc_hd__inv_8 vdd 0.537 hold {} crossing {} validated 0 reason {an output did not cross Vm within 0.01 s of a step to Vm and 10 mV beyond}}
    {lib hd cell sky130_fd_sc_hd__inv_8 vdd 0.837 hold 2.4e-9 crossing 4.8e-10 validated 1 reason {}}
    {lib hd cell sky130_fd_sc_hd__inv_8 vdd 1.237 hold 1e-9 crossing 1.3e-10 validated 1 reason {}}
    {lib hd cell sky130_fd_sc_hd__xnor2_1 vdd 0.837 hold 3.1e-9 crossing 6.2e-10 validated 1 reason {}}
    {lib hdll cell sky130_fd_sc_hdll__inv_8 vdd 0.537 hold 9.5e-9 crossing 1.9e-9 validated 1 reason {}}
    {lib hdll cell sky130_fd_sc_hdll__inv_8 vdd 0.837 hold 2.6e-9 crossing 5.2e-10 validated 1 reason {}}
    {lib hdll cell sky130_fd_sc_hdll__xnor2_1 vdd 0.837 hold 3.3e-9 crossing 6.6e-10 validated 1 reason {}}
    {lib hdll cell sky130_fd_sc_hdll__xnor2_1 vdd 1.237 hold {} crossing {} validated 0 reason {an output did not cross Vm within 0.01 s of a step to Vm and 10 mV beyond}}
    } \
    cost {cpu_seconds 412.6 decks 7 instants 40000 transient_points 800000}
