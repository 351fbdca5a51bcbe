[[spec]]
name = "supply"
figure = "dc_card.idd_ua"
max = 30
unit = "uA"
