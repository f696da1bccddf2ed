# a macro cut off before its END
VERSION 5.7 ;

MACRO sg13g2_Filler2000
    CLASS PAD SPACER ;
    SIZE 10.000 BY 180.000 ;
  PIN vdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 10.000 178.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 10.000 158.000 ;
    END
  END vss
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 10.000 91.500 ;
    END
  END iovdd
