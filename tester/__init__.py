"""Production tester procedure and INL/DNL measurement of ramp_adc."""
