* ----------------------------------------------------------------------------
* div.spice    behavioural divide-by-2 and divide-by-16
* ----------------------------------------------------------------------------

.subckt beh_div2 VDD VSS CKP CKN OUTP OUTN IB vdd=1.8
RIB     IB     VSS    10k
BIN     CKD    VSS    V = V(CKP, CKN)
AIN     [CKD]  [ck_d]                 beh_div2_in
ADIV    ck_d   q_d                    beh_div2_fdiv
AOUT    [q_d]  [QA]                   beh_div2_out
BOP     OUTP   VSS    V = V(VDD, VSS) - 0.4 + 0.4 * V(QA)
BON     OUTN   VSS    V = V(VDD, VSS) - 0.4 * V(QA)
.model beh_div2_in    adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model beh_div2_fdiv  d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model beh_div2_out   dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)
.ends beh_div2

.subckt beh_div16 VDD VSS INP INN RSTB FB vdd=1.8
BIN     IND    VSS    V = V(INP, INN)
AIN     [IND]  [in_d]                 beh_div16_in
ADIV    in_d   fb_d                   beh_div16_fdiv
AOUT    [fb_d] [FB]                   beh_div16_out
.model beh_div16_in    adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model beh_div16_fdiv  d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=100p fall_delay=100p)
.model beh_div16_out   dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends beh_div16
