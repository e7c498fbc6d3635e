kit: sky130
corners:
  - name: tt
    temp: 27
