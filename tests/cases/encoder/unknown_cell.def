VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - a1 cell_a + PLACED ( 0 0 ) N ;
    - a2 cell_a + PLACED ( 1000 0 ) N ;
    - b1 cell_c
      + PLACED ( 2000 0 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 3000 0 ) N ;
    - FILLER_0_2 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 4000 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5000 0 ) N ;
END COMPONENTS
END DESIGN
