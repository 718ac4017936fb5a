(sescan_rx

    (Description "sescan-rx 1.6 Gb/s NRZ receiver lane: two-stage CTLE measured at a kit corner and the lane's half-rate bang-bang CDR logic, from pad to slicer")

    (Reserved_Parameters
        (AMI_Version          (Usage Info) (Type String)  (Value "7.1")  (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)   (Description "AMI_Init returns the impulse response through the CTLE"))
        (GetWave_Exists       (Usage Info) (Type Boolean) (Value True)   (Description "AMI_GetWave applies the CTLE and returns the recovered clock"))
        (Ignore_Bits          (Usage Info) (Type Integer) (Value 16000)  (Description "bits before the CDR has locked from any start code"))
        (Max_Init_Aggressors  (Usage Info) (Type Integer) (Value 64)     (Description "crosstalk rows that AMI_Init passes through the CTLE"))
    )

    (Model_Specific
        (corner         (Usage In)  (Type String)  (List "tt" "ss" "ff") (List_Tip "typical" "slow" "fast") (Default "tt")
                        (Description "kit corner whose measured CTLE response is used"))
        (cdr_code_start (Usage In)  (Type Integer) (Range 0 0 63)
                        (Description "interpolator code that the CDR starts from"))
        (phase          (Usage Out) (Type Integer) (Range 4 0 5)
                        (Description "sequencer phase after the last AMI_GetWave call: 2 lock, 4 run, 5 fail"))
        (locked         (Usage Out) (Type Integer) (Range 1 0 1)
                        (Description "lock detector after the last AMI_GetWave call"))
        (cdr_code       (Usage Out) (Type Integer) (Range 0 0 63)
                        (Description "interpolator code after the last AMI_GetWave call"))
        (bits           (Usage Out) (Type Integer) (Range 0 0 2147483647)
                        (Description "data decisions made so far"))
    )
)
