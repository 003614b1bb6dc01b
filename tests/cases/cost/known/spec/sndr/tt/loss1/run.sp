galmo stage 1 characterisation: loss
