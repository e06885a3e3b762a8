# an unbuilt entry whose block is not the ledger item's
unbuilt {block readout item adc_ramp_beh why "the item is the ADC's" issue 19}
