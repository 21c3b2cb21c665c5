<< ndiff >>
rect 40 40 200 140
<< end >>
