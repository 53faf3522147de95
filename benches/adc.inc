* the chip's ADC as the channel sees it: 5 pF of sampling capacitance on vout and a sign decision
* latched on the rising edge of strobe, which the bench places late in phase 2
.subckt adc_model vout vmm strobe cmp
cadc vout 0 5p
acomp [%vd(vout vmm)] [above] adc_comparator
astrobe [strobe] [strobe_d] adc_strobe
alatch above strobe_d null null cmp_d null adc_latch
adrive [cmp_d] [cmp_out] adc_driver
rcmp cmp_out cmp 1k
.model adc_comparator adc_bridge in_low=0 in_high=0
.model adc_strobe adc_bridge in_low=0.5 in_high=0.5
.model adc_latch d_dff
.model adc_driver dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n
.ends
