# an unbuilt entry that names no item of the requirements ledger
unbuilt {block adc item adc_nothing why "no such item" issue 19}
