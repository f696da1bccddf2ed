# a macro whose SIZE has no height
VERSION 5.7 ;

MACRO sg13g2_Filler2000
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN sg13g2_Filler2000 0.000 0.000 ;
    SIZE 10.000 BY ;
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
  PIN iovss
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 10.000 32.500 ;
    END
  END iovss
END sg13g2_Filler2000
END LIBRARY
