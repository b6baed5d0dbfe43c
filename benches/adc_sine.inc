* Honsar converter bench sine input

* Sine, differential about 0.45 V
* The deck sets amplitude, the differential peak, and frequency.
vinputp input_sourcep 0 sin(0.45 {amplitude/2} {frequency} 0 0 0)
vinputn input_sourcen 0 sin(0.45 {-amplitude/2} {frequency} 0 0 0)
