* references
VVREF VREF 0 1.2
IIREF 0 IREF 50u

* static pins through 1 kohm from the bench's logic sources
RRANGE RANGEDRIVE RANGE 1k
RTRIM0 TRIMDRIVE0 TRIM0 1k
RTRIM1 TRIMDRIVE1 TRIM1 1k
RTRIM2 TRIMDRIVE2 TRIM2 1k
RPD PDDRIVE PD 1k

* 200 ohm per side around the VCM pin
ECM CM 0 VCM 0 1
RINP SP INP 200
RINN SN INN 200

* ADC input, 50 ohm and 1 pF per side
RLOADP OUTP ADCP 50
CLOADP ADCP 0 1p
RLOADN OUTN ADCN 50
CLOADN ADCN 0 1p
