(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "r_buf2_m2")
 (DATE "Sun Dec 20 22:47:41 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "r_buf2_m2")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT en nand/A (0.000000::0.000000))
    (INTERCONNECT loop_in nand/B (0.000000::0.000000))
    (INTERCONNECT c1/X c2/A (0.036654::0.036654) (0.035598::0.035598))
    (INTERCONNECT c2/X c3/A (0.036654::0.036654) (0.035598::0.035598))
    (INTERCONNECT c3/X c4/A (0.036638::0.036638) (0.035583::0.035583))
    (INTERCONNECT c4/X c5/A (0.036624::0.036624) (0.035569::0.035569))
    (INTERCONNECT c5/X loop_out (0.037117::0.037117) (0.036005::0.036005))
    (INTERCONNECT nand/Y c1/A (0.000000::0.000000) (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_2")
  (INSTANCE c1)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.359773::0.370973) (0.245247::0.267480))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_2")
  (INSTANCE c2)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.454447::0.454461) (0.323761::0.323779))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_2")
  (INSTANCE c3)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.454399::0.454399) (0.323789::0.323790))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_2")
  (INSTANCE c4)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.454242::0.454242) (0.323702::0.323702))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_2")
  (INSTANCE c5)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.456018::0.456018) (0.324246::0.324246))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE nand)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.036585::0.036585) (0.027751::0.027751))
    (IOPATH B Y (0.130662::0.130662) (0.093806::0.093806))
   )
  )
 )
)
