(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "inv_4_m1_1mm")
  (VENDOR "dacrel")
  (PROGRAM "dacrel.outputs.sdf")
  (VERSION "1")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "inv_4_m1_1mm")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT driver2/Y receiver2/A (-20.000:20.000:60.000) (150.000:175.000:200.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_4")
    (INSTANCE driver2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (90.000:105.000:120.000) (170.000:165.000:160.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_4")
    (INSTANCE receiver2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (70.000:68.000:65.000) (95.000:88.000:80.000))
      )
    )
  )
)
