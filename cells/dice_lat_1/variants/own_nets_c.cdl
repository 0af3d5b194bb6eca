../dice_lat_1.cdl